class ModelError(Exception):
    pass


class ParameterError(ModelError):
    pass


class CharacterisationError(ModelError):
    pass
