import numpy as np

from .measure import MeasurementError


def model_error_pct(transistor, model, step):
    """Largest difference between the model's and the transistors' detector errors, cycle by cycle, in % of the
    step; both responses start at the same detector cycle and are compared over the shorter of the two."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.ndim != 1 or model.ndim != 1:
        raise MeasurementError("the responses must be 1-d arrays of detector errors")
    count = min(transistor.size, model.size)
    if count < 20:
        raise MeasurementError(f"{count} common detector cycles, at least 20 needed")
    if not (np.all(np.isfinite(transistor[:count])) and np.all(np.isfinite(model[:count]))):
        raise MeasurementError("a response holds a cycle without an error")
    if not np.isfinite(step) or step == 0:
        raise MeasurementError("the step must be a non-zero number")
    return float(100 * np.max(np.abs(model[:count] - transistor[:count])) / abs(step))
