"""Python model of the Jewelo bang-bang loop."""
from .params import Params, ParameterError, load_params
from .analog import Analog, DOWN, UP
from .logic import Sequencer
