 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_1")
  (INSTANCE gate_9)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0300::0.0300) (0.0250::0.0250))
   )
  )
 )
