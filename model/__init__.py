from model.lane import centre_code, pattern_eye
from model.margin import analyse

__all__ = ["analyse", "centre_code", "pattern_eye"]
