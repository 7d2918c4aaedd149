class MeasError(Exception):
    pass
