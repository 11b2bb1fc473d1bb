from firmloop.errors import MeasurementError

__all__ = ["MeasurementError"]
