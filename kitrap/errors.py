class KitrapError(Exception):
    """An input or a run that stops the job with a message naming its source."""


class KitError(KitrapError):
    pass


class CornerError(KitrapError):
    pass


class NetlistError(KitrapError):
    pass


class TableError(KitrapError):
    pass


class SolverError(KitrapError):
    pass


class NgspiceError(KitrapError):
    pass


class MeasureError(KitrapError):
    pass


class SettingError(KitrapError):
    pass


class FunctionalError(KitrapError):
    pass
