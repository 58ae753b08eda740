class BesigError(Exception):
    pass
