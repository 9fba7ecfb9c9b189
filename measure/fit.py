"""Fits of a measured transfer curve."""
import numpy as np

from .checks import MeasureError

ODD_TERMS = {"a10": (1, 0), "a01": (0, 1), "a30": (3, 0), "a21": (2, 1), "a12": (1, 2), "a03": (0, 3)}
EVEN_TERMS = {"b00": (0, 0), "b20": (2, 0), "b11": (1, 1), "b02": (0, 2)}


def cross_fit(inputs, outputs, amps, input_span, output_span):
    """Least-squares the odd two-port surface through the points inside both spans.

    The surface is a10 x + a01 v + a30 x^3 + a21 x^2 v + a12 x v^2 + a03 v^3 for an
    input x and an output v, returned as a dict by those names. The points must reach
    both ends of both spans, so that no term is extrapolated.
    """
    return _surface(inputs, outputs, amps, input_span, output_span, ODD_TERMS)


def even_fit(inputs, outputs, amps, input_span, output_span):
    """The even surface b00 + b20 x^2 + b11 x v + b02 v^2, as cross_fit does the odd one."""
    return _surface(inputs, outputs, amps, input_span, output_span, EVEN_TERMS)


def _surface(inputs, outputs, amps, input_span, output_span, terms):
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    amps = np.asarray(amps, dtype=float)
    if not (inputs.ndim == outputs.ndim == amps.ndim == 1) or not inputs.size == outputs.size == amps.size:
        raise MeasureError(f"input, output and current must be three vectors of one length, "
                           f"got shapes {inputs.shape}, {outputs.shape} and {amps.shape}")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs)) and np.all(np.isfinite(amps))):
        raise MeasureError("the surface holds a value that is not finite")
    for name, span in (("input span", input_span), ("output span", output_span)):
        if not span > 0:
            raise MeasureError(f"{name} must be positive, got {span!r}")
    inside = (np.abs(inputs) <= input_span * (1 + 1e-9)) & (np.abs(outputs) <= output_span * (1 + 1e-9))
    for name, values, span in (("input", inputs, input_span), ("output", outputs, output_span)):
        chosen = values[inside]
        if chosen.size == 0 or chosen.min() > -0.9 * span or chosen.max() < 0.9 * span:
            raise MeasureError(f"the {name} sweep does not cover +-{span:g}")
    if np.unique(outputs[inside]).size < 3 or np.unique(inputs[inside]).size < 5:
        raise MeasureError("too few distinct points for a third-order surface, "
                           "at least 5 inputs and 3 outputs are needed")
    x, v = inputs[inside], outputs[inside]
    basis = np.column_stack([x ** i * v ** j for i, j in terms.values()])
    coefficients, *_ = np.linalg.lstsq(basis, amps[inside], rcond=None)
    return dict(zip(terms, (float(value) for value in coefficients)))
