"""Sparse LU on a fixed pattern, factored for a whole batch at once."""

import heapq

import numpy as np

from .compiled import numba
from .errors import SolverError

# A pivot this small against the largest entry of its row, or an entry of the factors this much larger
# than the largest entry of the matrix, means that the static order has met a matrix that needs row
# exchanges, and that member is solved again with partial pivoting. The row test alone passes
# [[1e-12, 1], [1, 1]], whose factors grow to 1e12 and whose solve is 2e-5 off. The Jacobians of a
# column and a 256-stage chain grew by 6.3e4 at most.
PIVOT_RATIO = 1e-13
GROWTH_LIMIT = 1e8


class Pattern:
    """The filled pattern of an n by n matrix in a minimum degree order, and the index lists of its LU."""

    def __init__(self, size: int, rows, cols):
        rows = np.asarray(rows, dtype=np.int64)
        cols = np.asarray(cols, dtype=np.int64)
        if size < 1:
            raise SolverError("a sparse pattern needs at least one unknown")
        if rows.shape != cols.shape or (rows.size and (min(rows.min(), cols.min()) < 0 or
                                                       max(rows.max(), cols.max()) >= size)):
            raise SolverError(f"entries of a sparse pattern lie outside its {size} unknowns")
        self.size = size
        neighbours = [set() for _ in range(size)]
        for row, col in zip(rows.tolist(), cols.tolist()):
            if row != col:
                neighbours[row].add(col)
                neighbours[col].add(row)
        order, filled = _minimum_degree(neighbours)
        self.order = np.array(order, dtype=np.int64)              # position -> unknown
        self.position = np.empty(size, dtype=np.int64)              # unknown -> position
        self.position[self.order] = np.arange(size)

        # rows of the filled pattern by position, columns sorted
        row_lists = []
        for k in range(size):
            unknown = order[k]
            columns = {k} | {int(self.position[other]) for other in filled[unknown]}
            row_lists.append(sorted(columns))
        self.row_start = np.zeros(size + 1, dtype=np.int64)
        self.row_start[1:] = np.cumsum([len(r) for r in row_lists])
        self.columns = np.array([c for r in row_lists for c in r], dtype=np.int64)
        self.count = int(self.row_start[-1])
        self.diagonal = np.array([self.row_start[k] + row_lists[k].index(k) for k in range(size)],
                                 dtype=np.int64)
        self._slot = {(k, c): int(self.row_start[k]) + n for k, r in enumerate(row_lists) for n, c in enumerate(r)}
        self._elimination(row_lists)

    def slot(self, row: int, col: int) -> int:
        """Where the entry of unknowns (row, col) sits in a value array."""
        key = (int(self.position[row]), int(self.position[col]))
        if key not in self._slot:
            raise SolverError(f"entry ({row}, {col}) is not in the sparse pattern")
        return self._slot[key]

    def _elimination(self, row_lists):
        # each pivot k updates every row i below it that has an entry in column k
        below = [[] for _ in range(self.size)]
        for i, row in enumerate(row_lists):
            for c in row:
                if c < i:
                    below[c].append(i)
        multiplier, op_start, target, source = [], [0], [], []
        pivot_of = []
        for k in range(self.size):
            upper = [c for c in row_lists[k] if c > k]
            for i in below[k]:
                pivot_of.append(k)
                multiplier.append(self._slot[(i, k)])
                for c in upper:
                    target.append(self._slot[(i, c)])
                    source.append(self._slot[(k, c)])
                op_start.append(len(target))
        self.pivot_of = np.array(pivot_of, dtype=np.int64)
        self.multiplier = np.array(multiplier, dtype=np.int64)
        self.op_start = np.array(op_start, dtype=np.int64)
        self.target = np.array(target, dtype=np.int64)
        self.source = np.array(source, dtype=np.int64)
        self.arrays = (self.order, self.row_start, self.columns, self.diagonal, self.pivot_of, self.multiplier,
                       self.op_start, self.target, self.source)

    def solve(self, values: np.ndarray, right: np.ndarray) -> np.ndarray:
        """Solve each member's A x = b. values (B, count) is overwritten by the factors; right is (B, size)."""
        values = np.ascontiguousarray(values, dtype=np.float64)
        right = np.ascontiguousarray(right, dtype=np.float64)
        if values.ndim != 2 or values.shape[1] != self.count or right.shape != (values.shape[0], self.size):
            raise SolverError(f"sparse solve given values {values.shape} and right sides {right.shape} "
                              f"for a pattern of {self.count} entries and {self.size} unknowns")
        kept = values.copy()
        solution = np.empty_like(right)
        failed = _factor_solve(values, right, solution, self.order, self.row_start, self.columns,
                               self.diagonal, self.pivot_of, self.multiplier, self.op_start, self.target,
                               self.source, PIVOT_RATIO, GROWTH_LIMIT)
        for member in np.nonzero(failed)[0]:
            solution[member] = self._pivoting_solve(kept[member], right[member])
        return solution

    def dense(self, values: np.ndarray) -> np.ndarray:
        """One member's matrix in the unknowns' own order."""
        matrix = np.zeros((self.size, self.size))
        for k in range(self.size):
            for slot in range(self.row_start[k], self.row_start[k + 1]):
                matrix[self.order[k], self.order[self.columns[slot]]] = values[slot]
        return matrix

    def _pivoting_solve(self, values, right):
        from scipy.sparse import csr_matrix
        from scipy.sparse.linalg import splu

        rows = np.repeat(self.order, np.diff(self.row_start))
        matrix = csr_matrix((values, (rows, self.order[self.columns])), shape=(self.size, self.size))
        try:
            return splu(matrix.tocsc()).solve(right)
        except RuntimeError:
            return np.full(self.size, np.nan)


def _minimum_degree(neighbours):
    """Greedy minimum degree on the symmetric pattern; returns the order and each unknown's filled row."""
    size = len(neighbours)
    graph = [set(n) for n in neighbours]
    eliminated = np.zeros(size, dtype=bool)
    heap = [(len(graph[unknown]), unknown) for unknown in range(size)]
    heapq.heapify(heap)
    full = [set() for _ in range(size)]
    order = []
    while heap:
        degree, best = heapq.heappop(heap)
        if eliminated[best] or degree != len(graph[best]):
            continue
        order.append(best)
        eliminated[best] = True
        around = graph[best]
        for one in around:
            full[best].add(one)
            full[one].add(best)
            graph[one].discard(best)
            graph[one] |= around - {one}
            heapq.heappush(heap, (len(graph[one]), one))
        graph[best] = set()
    return order, full


@numba.njit(cache=True, nogil=True)
def _factor_solve(values, right, solution, order, row_start, columns, diagonal, pivot_of, multiplier,
                  op_start, target, source, ratio, growth):
    members, size = right.shape
    failed = np.zeros(members, dtype=np.bool_)
    work = np.empty(size)
    for member in range(members):
        a = values[member]
        bad = False
        largest_entry = 0.0
        for slot in range(a.size):
            if abs(a[slot]) > largest_entry:
                largest_entry = abs(a[slot])
        ceiling = growth * largest_entry

        # factor
        op = 0
        for k in range(size):
            pivot = a[diagonal[k]]
            largest = 0.0
            for slot in range(diagonal[k], row_start[k + 1]):
                magnitude = abs(a[slot])
                if magnitude > largest:
                    largest = magnitude
            if not (abs(pivot) > ratio * largest) or not np.isfinite(pivot):
                bad = True
                break
            while op < pivot_of.size and pivot_of[op] == k:
                factor = a[multiplier[op]] / pivot
                a[multiplier[op]] = factor
                if factor != 0.0:
                    for slot in range(op_start[op], op_start[op + 1]):
                        updated = a[target[slot]] - factor * a[source[slot]]
                        a[target[slot]] = updated
                        if abs(updated) > ceiling:
                            bad = True
                op += 1
            if bad:
                break
        if bad:
            failed[member] = True
            continue

        # forward and back substitution
        for k in range(size):
            total = right[member, order[k]]
            for slot in range(row_start[k], diagonal[k]):
                total -= a[slot] * work[columns[slot]]
            work[k] = total
        for k in range(size - 1, -1, -1):
            total = work[k]
            for slot in range(diagonal[k] + 1, row_start[k + 1]):
                total -= a[slot] * work[columns[slot]]
            work[k] = total / a[diagonal[k]]
        for k in range(size):
            solution[member, order[k]] = work[k]
    return failed
