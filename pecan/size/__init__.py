class SizeError(ValueError):
    pass
