# ---------------------------------------------------------------------------
# __init__.py  spantick measurement package
# ---------------------------------------------------------------------------

from .ngspice import SimulationError
from .period import MeasurementError
from .raw import RawFileError
