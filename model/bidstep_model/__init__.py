from .characterisation import characterise, characterise_shared, shared_folder
from .converter import CODE_MAX, CODE_MIN, Conversion, Converter, Pair, Step, chop_pair, quantise, ramp_time
from .errors import CharacterisationError, ModelError, ParameterError
from .linearity import Linearity, endpoint_inl, linearity, transition_levels
from .parameters import Parameters, Table, load_parameters, parse_parameters, write_parameters

__all__ = [
    "CODE_MAX", "CODE_MIN", "CharacterisationError", "Conversion", "Converter", "Linearity", "ModelError", "Pair",
    "ParameterError", "Parameters", "Step", "Table", "characterise", "characterise_shared", "chop_pair", "endpoint_inl",
    "linearity", "load_parameters", "parse_parameters", "quantise", "ramp_time", "shared_folder", "transition_levels",
    "write_parameters",
]
