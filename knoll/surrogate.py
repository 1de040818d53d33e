import hashlib
import json
import math
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy
import sklearn
from scipy.linalg import LinAlgError, cho_factor, cho_solve
from sklearn.exceptions import ConvergenceWarning
from sklearn.gaussian_process import GaussianProcessRegressor
from sklearn.gaussian_process.kernels import ConstantKernel, Matern, WhiteKernel

from . import batch, decks, design, files, kit, leakage, table, toggle
from . import cell as cell_module
from . import family as family_module
from .cell import ROOT
from .table import midpoint_needed, midpoints

MODELS = ROOT / "build" / "models"
# raise to refit every model after a change of method
VERSION = 4
RANDOM_STATE = 0
# the optimiser starts once, from unit length scales; on the isolation cell's rows two random
# restarts found the same hyperparameters at three times the cost
RESTARTS = 0
AMPLITUDE_BOUNDS = (1e-3, 1e4)
LENGTH_BOUNDS = (1e-2, 1e4)
NOISE = 1e-6
# a floor on the noise keeps the covariance of close rows well conditioned; it is a thousandth
# of the residual's deviation, far below any bound
NOISE_BOUNDS = (1e-6, 1e-2)
# added to the diagonal as the regressor does, so that left-out solves match the full fit
JITTER = 1e-10
# pin capacitance bound: the larger of 5% and 0.1 fF
CAPACITANCE_PCT = 5.0
CAPACITANCE_FF = 0.1
# leakage bound: the larger of 5% and 50 pA; a current is fitted as asinh(I / 1 pA), which keeps
# its sign and follows its logarithm once it is a few pA, where it grows about exponentially
# with the rail
LEAKAGE_PCT = 5.0
LEAKAGE_PA = 50.0
PICOAMPERE = 1e-12
MODEL_FIELDS = ("family", "cell", "version", "data", "axes", "pairs", "rows", "fits", "pincap",
                "toggles", "leakage")
FIT_FIELDS = ("kind", "centre", "scale", "trend", "residual_scale", "theta", "inputs", "weights")
KINDS = ("delay", "transition", "capacitance", "energy", "leakage")
# the two names that key each entry of a group of fits, and what an entry is called in messages
GROUP_KEYS = {"fits": ("arc", "quantity"), "pincap": ("pin", "edge"), "toggles": ("pin", "quantity"),
              "leakage": ("when", "rail")}
GROUP_NOUNS = {"fits": "fit", "pincap": "pin capacitance fit", "toggles": "input-pin energy fit",
               "leakage": "leakage fit"}
ARRAY_NAMES = {"centre": "centre values", "scale": "scale values", "trend": "trend terms",
               "theta": "hyperparameters", "inputs": "training inputs", "weights": "weights"}
# the role of an input-pin energy's row in the leave-out errors
TOGGLE_ROLE = "toggle"


class SurrogateError(Exception):
    pass


@dataclass(frozen=True)
class Step:
    """A step down with load of a delay or transition table: slew and loads in library units, the
    drop and the bound at the value stepped from in ps."""
    arc: str
    quantity: str
    slew: float
    low: float
    high: float
    drop: float
    bound: float

    @property
    def share(self):
        return self.drop / self.bound

    def describe(self, header):
        nanoseconds = header.time_scale / 1e-9
        femtofarads = header.capacitance_scale / 1e-15
        return (f"{self.arc} {self.quantity} at slew {self.slew * nanoseconds:.4g} ns falls "
                f"{self.drop:.2f} ps from load {self.low * femtofarads:.4g} to "
                f"{self.high * femtofarads:.4g} fF, where the bound is {self.bound:.2f} ps")


class RefusedTable(SurrogateError):
    """Tables of a cell that step down with load by more than a tenth of the bound. The tables stay
    in result as predicted, so that the proof can still measure the cell."""

    def __init__(self, cell, corner, steps, result, header):
        self.cell = cell
        self.corner = corner
        self.steps = steps
        self.result = result
        self.where = worst(steps, key=lambda step: step.share).describe(header)
        self.reason = (f"{len(steps)} step(s) down with load by more than {table.STEP_SHARE:g} of "
                       f"the bound: " + "; ".join(step.describe(header) for step in steps))
        super().__init__(f"{cell} at {corner}: {self.reason}")

    @property
    def share(self):
        return max(step.share for step in self.steps)


def kind_of(quantity):
    if quantity.startswith("cell_"):
        return "delay"
    return "energy" if "_power_" in quantity else "transition"


def kernel(dimensions):
    return (ConstantKernel(1.0, AMPLITUDE_BOUNDS)
            * Matern(length_scale=numpy.ones(dimensions), length_scale_bounds=LENGTH_BOUNDS, nu=2.5)
            + WhiteKernel(NOISE, NOISE_BOUNDS))


def forward(kind, values, half_ramps=None):
    """Fit target of a quantity: ln(delay + half the 0 to 100% ramp), ln(transition), ln(C),
    energy as it is and leakage as asinh(I / 1 pA), because both change sign."""
    values = numpy.asarray(values, dtype=float)
    if kind in ("energy", "leakage"):
        if not numpy.all(numpy.isfinite(values)):
            raise SurrogateError(f"{'an' if kind == 'energy' else 'a'} {kind} that is not finite "
                                 f"cannot be fitted")
        return numpy.arcsinh(values / PICOAMPERE) if kind == "leakage" else values
    shifted = values + half_ramps if kind == "delay" else values
    if not numpy.all(numpy.isfinite(shifted)) or numpy.any(shifted <= 0):
        worst = float(numpy.min(shifted))
        raise SurrogateError(f"a {kind} of {worst:g} after its shift cannot be fitted as a logarithm")
    return numpy.log(shifted)


def backward(kind, targets, half_ramps=None):
    if kind == "energy":
        return numpy.asarray(targets, dtype=float)
    if kind == "leakage":
        return numpy.sinh(numpy.asarray(targets, dtype=float)) * PICOAMPERE
    values = numpy.exp(numpy.asarray(targets, dtype=float))
    return values - half_ramps if kind == "delay" else values


def half_ramps(slews, header):
    """Half the 0 to 100% input ramp of each slew, in library time units."""
    return numpy.array([0.5 * decks.ramp_seconds(slew, header) / header.time_scale for slew in slews])


def raw_inputs(slews, loads, volts):
    """ln slew, ln load and the rail voltages, one row per point."""
    slews = numpy.asarray(slews, dtype=float)
    loads = numpy.asarray(loads, dtype=float)
    return numpy.column_stack([numpy.log(slews), numpy.log(loads), numpy.asarray(volts, dtype=float)])


def slew_inputs(slews, volts):
    """ln slew and the rail voltages, for an input pin's energy, which no load changes."""
    slews = numpy.asarray(slews, dtype=float)
    return numpy.column_stack([numpy.log(slews), numpy.asarray(volts, dtype=float)])


@dataclass
class Fit:
    """One quantity of one arc (or one pin and edge): a least-squares trend and a GP on its residuals."""
    kind: str
    centre: numpy.ndarray
    scale: numpy.ndarray
    trend: numpy.ndarray
    residual_scale: float
    theta: numpy.ndarray
    inputs: numpy.ndarray
    weights: numpy.ndarray
    dimensions: int = 0

    def __post_init__(self):
        self.dimensions = len(self.centre)
        self.covariance = kernel(self.dimensions).clone_with_theta(numpy.asarray(self.theta))
        self._factor = None

    def standard(self, raw):
        return (numpy.atleast_2d(raw) - self.centre) / self.scale

    def target(self, raw):
        x = self.standard(raw)
        # the white-noise term belongs to the training rows alone, so only the Matern part is taken
        cross = self.covariance.k1(x, self.inputs)
        return basis(x) @ self.trend + self.residual_scale * (cross @ self.weights)

    def predict(self, raw, shifts=None):
        return backward(self.kind, self.target(raw), shifts)

    def spread(self, raw):
        """Predictive standard deviation of the target, from the Gaussian process alone; the
        white-noise term belongs to the training rows and is left out."""
        x = self.standard(raw)
        if self._factor is None:
            gram = self.covariance(self.inputs) + JITTER * numpy.eye(len(self.inputs))
            try:
                self._factor = cho_factor(gram, lower=True)
            except LinAlgError as error:
                raise SurrogateError(f"the covariance of {len(self.inputs)} rows cannot be factored "
                                     f"({error})") from None
        cross = self.covariance.k1(x, self.inputs)
        variance = self.covariance.k1.diag(x) - numpy.sum(cross * cho_solve(self._factor, cross.T).T,
                                                          axis=1)
        return self.residual_scale * numpy.sqrt(numpy.maximum(variance, 0.0))

    def to_json(self):
        return {"kind": self.kind, "centre": self.centre.tolist(), "scale": self.scale.tolist(),
                "trend": self.trend.tolist(), "residual_scale": self.residual_scale,
                "theta": numpy.asarray(self.theta).tolist(), "inputs": self.inputs.tolist(),
                "weights": self.weights.tolist()}

    @classmethod
    def from_json(cls, entry):
        arrays = {name: numpy.asarray(entry[name], dtype=float)
                  for name in ("centre", "scale", "trend", "theta", "inputs", "weights")}
        return cls(entry["kind"], residual_scale=float(entry["residual_scale"]), **arrays)


def _standardise(raw):
    centre = raw.mean(axis=0)
    scale = raw.std(axis=0)
    # a rail held at one value carries no information, so it is left unscaled
    scale[scale <= 1e-12] = 1.0
    return centre, scale


def basis(x):
    """Terms of the trend: a constant and each standardised input."""
    x = numpy.atleast_2d(x)
    return numpy.column_stack([numpy.ones(len(x)), x])


def _trend(x, targets):
    terms = basis(x)
    coefficients, *_ = numpy.linalg.lstsq(terms, targets, rcond=None)
    return coefficients, targets - terms @ coefficients


def fit(kind, raw, targets):
    """Trend and GP on standardised inputs; the kernel's hyperparameters by maximum likelihood."""
    raw = numpy.asarray(raw, dtype=float)
    targets = numpy.asarray(targets, dtype=float)
    if len(raw) != len(targets) or len(raw) < basis(raw[:1]).shape[1] + 1:
        raise SurrogateError(f"{len(targets)} rows cannot fit {raw.shape[1]} inputs and a trend")
    centre, scale = _standardise(raw)
    x = (raw - centre) / scale
    trend, residuals = _trend(x, targets)
    residual_scale = float(residuals.std()) or 1.0
    regressor = GaussianProcessRegressor(kernel(x.shape[1]), n_restarts_optimizer=RESTARTS,
                                         random_state=RANDOM_STATE, alpha=JITTER)
    # bounds reached by the optimiser are expected on smooth tables, where a length grows long
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", ConvergenceWarning)
        regressor.fit(x, residuals / residual_scale)
    return Fit(kind, centre, scale, trend, residual_scale, regressor.kernel_.theta, x,
               regressor.alpha_)


def at_bounds(fit_):
    """Names of the hyperparameters that the optimiser left on a bound, with that bound."""
    names = ["amplitude"] + [f"length {k + 1}" for k in range(fit_.dimensions)] + ["noise"]
    bounds = [AMPLITUDE_BOUNDS] + [LENGTH_BOUNDS] * fit_.dimensions + [NOISE_BOUNDS]
    found = []
    for name, value, (low, high) in zip(names, numpy.exp(fit_.theta), bounds):
        for limit in (low, high):
            if abs(numpy.log(value / limit)) < 1e-3:
                found.append(f"{name} at {limit:g}")
    return found


def left_out(model, raw, targets, groups):
    """Targets predicted with each group of rows left out, the kernel held at the full fit's.

    The trend and the GP's weights are solved again without the group; the hyperparameters are
    not searched again, which would cost a full fit per group. Both solves use the inverses of
    the full fit, so a group costs a solve of its own size (leave-one-out of least squares, and
    of a Gaussian process as in Rasmussen and Williams, section 5.4.2, with its trend taken out)."""
    raw = numpy.asarray(raw, dtype=float)
    targets = numpy.asarray(targets, dtype=float)
    x = model.standard(raw)
    terms = basis(x)
    if len(x) - max(len(group) for group in groups) < terms.shape[1] + 1:
        raise SurrogateError(f"too few rows are left to fit after leaving {max(map(len, groups))} out")
    scale = model.residual_scale
    gram = numpy.linalg.inv(terms.T @ terms)
    trend = gram @ terms.T @ targets
    residuals = targets - terms @ trend
    hat = terms @ gram @ terms.T
    try:
        factor = cho_factor(model.covariance(x) + JITTER * numpy.eye(len(x)), lower=True)
    except LinAlgError as error:
        raise SurrogateError(f"the covariance of {len(x)} rows cannot be factored ({error})") from None
    inverse = cho_solve(factor, numpy.eye(len(x)))
    weights = inverse @ residuals / scale
    across = inverse @ terms
    predicted = numpy.empty(len(targets))
    for group in groups:
        group = numpy.asarray(group)
        # the trend without the group, as a change of the full trend
        shift = gram @ terms[group].T @ numpy.linalg.solve(
            numpy.eye(len(group)) - hat[numpy.ix_(group, group)], residuals[group])
        own = (residuals[group] + terms[group] @ shift) / scale
        solved = weights[group] + across[group] @ shift / scale
        mean = own - numpy.linalg.solve(inverse[numpy.ix_(group, group)], solved)
        predicted[group] = terms[group] @ (trend - shift) + scale * mean
    return predicted


def share(kind, predicted, actual, header):
    """Errors as shares of the proof's bound: 5% or 2 ps for timing, 5% or 0.1 fF for capacitance,
    5% or 2 fJ for energy."""
    predicted = numpy.asarray(predicted, dtype=float)
    actual = numpy.asarray(actual, dtype=float)
    if kind == "energy":
        scale = kit.femtojoules(header)
        bounds = numpy.array([table.energy_bound(value) for value in actual * scale])
    elif kind == "leakage":
        scale = 1.0 / PICOAMPERE
        bounds = numpy.maximum(LEAKAGE_PCT / 100 * numpy.abs(actual) * scale, LEAKAGE_PA)
    elif kind == "capacitance":
        scale = header.capacitance_scale / 1e-15
        bounds = numpy.maximum(CAPACITANCE_PCT / 100 * numpy.abs(actual) * scale, CAPACITANCE_FF)
    else:
        scale = header.time_scale / 1e-12
        bounds = numpy.array([table.bound(value) for value in numpy.abs(actual) * scale])
    return numpy.abs(predicted - actual) * scale / bounds


# training data of a cell

def _pair_volts(supply, axes):
    return tuple(supply[axis] for axis in axes)


def arc_data(result, arc_name, axes):
    rows = [row for row in result["rows"] if row["arc"] == arc_name]
    if not rows:
        raise SurrogateError(f"training result of {result['cell']} has no row of arc {arc_name}")
    slews = [row["slew"] for row in rows]
    loads = [row["load"] for row in rows]
    volts = [_pair_volts(row["supply"], axes) for row in rows]
    return rows, raw_inputs(slews, loads, volts), numpy.array(slews), [row["pair"] for row in rows]


def toggle_data(result, pin, axes):
    rows = [row for row in result["toggles"] if row["pin"] == pin]
    if not rows:
        raise SurrogateError(f"training result of {result['cell']} has no input-pin energy of {pin}")
    volts = [_pair_volts(row["supply"], axes) for row in rows]
    slews = [row["slew"] for row in rows]
    return rows, slew_inputs(slews, volts)


def leakage_data(result, when, rail, axes):
    rows = [row for row in result["leakage"] if row["when"] == when]
    if not rows:
        raise SurrogateError(f"training result of {result['cell']} has no leakage of state {when or 'none'}")
    volts = numpy.array([_pair_volts(row["supply"], axes) for row in rows], dtype=float)
    return rows, volts, numpy.array([row[rail] for row in rows], dtype=float)


def pincap_data(result, pin, edge, axes):
    rows = [row for row in result["pincap"] if row["pin"] == pin]
    if not rows:
        raise SurrogateError(f"training result of {result['cell']} has no capacitance of pin {pin}")
    volts = numpy.array([_pair_volts(row["supply"], axes) for row in rows], dtype=float)
    return rows, volts, numpy.array([row[edge] for row in rows], dtype=float)


def digest(result):
    """Hash of what a model is fitted on: the training rows, the method's settings and the versions
    of the fitting packages."""
    method = {"version": VERSION, "random_state": RANDOM_STATE, "restarts": RESTARTS,
              "amplitude": AMPLITUDE_BOUNDS, "length": LENGTH_BOUNDS, "noise": NOISE,
              "noise_bounds": NOISE_BOUNDS, "jitter": JITTER}
    text = json.dumps({"rows": result["rows"], "pincap": result["pincap"],
                       "toggles": result["toggles"], "leakage": result["leakage"], "method": method,
                       "sklearn": sklearn.__version__, "numpy": numpy.__version__},
                      sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()


@dataclass
class Model:
    family: str
    cell: str
    axes: tuple
    data: str
    pairs: list
    rows: dict
    fits: dict  # (arc, quantity) -> Fit
    pincap: dict  # (pin, edge) -> Fit
    toggles: dict  # (pin, quantity) -> Fit
    leakage: dict  # (when, rail) -> Fit

    def timing(self, arc, quantity, slews, loads, volts, header):
        if (arc, quantity) not in self.fits:
            raise SurrogateError(f"model of {self.cell} has no {quantity} of arc {arc}")
        volts = numpy.broadcast_to(numpy.asarray(volts, dtype=float), (len(slews), len(self.axes)))
        raw = raw_inputs(slews, loads, volts)
        return self.fits[(arc, quantity)].predict(raw, half_ramps(slews, kit_header(header)))

    def energy(self, pin, quantity, slews, volts):
        """An input pin's energy over slews at one pair."""
        if (pin, quantity) not in self.toggles:
            raise SurrogateError(f"model of {self.cell} has no {quantity} of input {pin}")
        volts = numpy.broadcast_to(numpy.asarray(volts, dtype=float), (len(slews), len(self.axes)))
        return self.toggles[(pin, quantity)].predict(slew_inputs(slews, volts))

    def current(self, when, rail, volts):
        """Leakage current of a state and power rail at one pair, in A."""
        if (when, rail) not in self.leakage:
            raise SurrogateError(f"model of {self.cell} has no leakage of state {when or 'none'} on {rail}")
        return float(self.leakage[(when, rail)].predict(numpy.atleast_2d(volts))[0])

    def capacitance(self, pin, edge, volts):
        if (pin, edge) not in self.pincap:
            raise SurrogateError(f"model of {self.cell} has no {edge} capacitance of pin {pin}")
        return float(self.pincap[(pin, edge)].predict(numpy.atleast_2d(volts))[0])

    def to_json(self):
        value = {"family": self.family, "cell": self.cell, "version": VERSION, "data": self.data,
                 "axes": list(self.axes), "pairs": [list(pair) for pair in self.pairs],
                 "rows": self.rows,
                 "fits": [dict(arc=arc, quantity=quantity, **fit.to_json())
                          for (arc, quantity), fit in self.fits.items()],
                 "pincap": [dict(pin=pin, edge=edge, **fit.to_json())
                            for (pin, edge), fit in self.pincap.items()],
                 "toggles": [dict(pin=pin, quantity=quantity, **fit.to_json())
                             for (pin, quantity), fit in self.toggles.items()],
                 "leakage": [dict(when=when, rail=rail, **fit.to_json())
                             for (when, rail), fit in self.leakage.items()]}
        value["digest"] = content_digest(value)
        return value


def content_digest(value):
    """Hash of everything that a model file holds but its own digest, so that an edit of any field
    after the fit is found."""
    text = json.dumps({name: item for name, item in value.items() if name != "digest"},
                      sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()


def kit_header(header):
    return header if header is not None else kit.read_header()


def _fit_cell(family, cell, result, header):
    axes = tuple(result["rows"][0]["supply"])
    fits = {}
    rows = {}
    for arc in cell.arcs:
        records, raw, slews, _ = arc_data(result, arc.name, axes)
        rows[arc.name] = len(records)
        shifts = half_ramps(slews, header)
        for quantity in batch.quantities(cell):
            kind = kind_of(quantity)
            targets = forward(kind, [row[quantity] for row in records], shifts)
            fits[(arc.name, quantity)] = fit(kind, raw, targets)
    toggles = {}
    for pin, _ in cell.toggles():
        records, raw = toggle_data(result, pin, axes)
        for quantity in toggle.quantities(cell):
            toggles[(pin, quantity)] = fit("energy", raw, forward("energy", [row[quantity]
                                                                            for row in records]))
    pincap = {}
    for pin in cell.inputs:
        for edge in ("rise", "fall"):
            _, volts, values = pincap_data(result, pin.name, edge, axes)
            pincap[(pin.name, edge)] = fit("capacitance", volts, forward("capacitance", values))
    leaks = {}
    for state in leakage.states(cell):
        when = toggle.when_string(state)
        for rail in cell.power_rails():
            _, volts, values = leakage_data(result, when, rail, axes)
            leaks[(when, rail)] = fit("leakage", volts, forward("leakage", values))
    pairs = sorted({_pair_volts(row["supply"], axes) for row in result["rows"]})
    return Model(family, cell.name, axes, digest(result), pairs, rows, fits, pincap, toggles, leaks)


def model_path(family, cell_name, directory=None):
    return Path(directory or MODELS) / family / f"{cell_name}.json"


def _fault(value, family, cell_name):
    """What keeps a parsed model file from being read at all, or None."""
    if not isinstance(value, dict):
        return "not a JSON object"
    missing = [name for name in MODEL_FIELDS if name not in value]
    if missing:
        return f"no {', '.join(missing)}"
    if (value["family"], value["cell"]) != (family, cell_name):
        return f"it holds {value['cell']} of {value['family']}"
    if not _is_count(value["version"]):
        return f"its version {value['version']!r} is not a whole number"
    return None


def _is_count(value):
    return isinstance(value, int) and not isinstance(value, bool)


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _counted(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def _expected(cell, axes):
    """Per group of fits: the key of every entry the cell needs, the kind of each, and the count of
    inputs."""
    return {
        "fits": ({(arc.name, quantity): kind_of(quantity) for arc in cell.arcs
                  for quantity in batch.quantities(cell)}, len(axes) + 2),
        "pincap": ({(pin.name, edge): "capacitance" for pin in cell.inputs for edge in ("rise", "fall")},
                   len(axes)),
        "toggles": ({(pin, quantity): "energy" for pin, _ in cell.toggles()
                     for quantity in toggle.quantities(cell)}, len(axes) + 1),
        "leakage": ({(toggle.when_string(state), rail): "leakage" for state in leakage.states(cell)
                     for rail in cell.power_rails()}, len(axes)),
    }


def _arrays_fault(entry, dimensions):
    """What keeps the numbers of one fit from holding together, or None."""
    try:
        arrays = {name: numpy.asarray(entry[name], dtype=float) for name in ARRAY_NAMES}
    except (TypeError, ValueError):
        return "holds numbers that do not read"
    taken = _counted(dimensions, "input")
    centre, scale, inputs, weights = (arrays[name] for name in ("centre", "scale", "inputs", "weights"))
    if centre.ndim != 1 or scale.ndim != 1 or len(centre) != dimensions or len(scale) != dimensions:
        return (f"holds a centre of {_counted(centre.size, 'value')} and a scale of {scale.size} "
                f"where {taken} {'is' if dimensions == 1 else 'are'} taken")
    verb = "takes" if dimensions == 1 else "take"
    for name, count in (("trend", dimensions + 1), ("theta", dimensions + 2)):
        if arrays[name].ndim != 1 or len(arrays[name]) != count:
            return f"holds {arrays[name].size} {ARRAY_NAMES[name]} where {taken} {verb} {count}"
    if inputs.ndim != 2 or len(inputs) == 0:
        return "holds no rows of training inputs"
    if inputs.shape[1] != dimensions:
        return (f"holds training inputs of {inputs.shape[1]} values where {taken} "
                f"{'is' if dimensions == 1 else 'are'} taken")
    if weights.ndim != 1 or len(weights) != len(inputs):
        return f"holds {weights.size} weights for {len(inputs)} training inputs"
    for name, array in arrays.items():
        if not numpy.all(numpy.isfinite(array)):
            return f"holds {ARRAY_NAMES[name]} that are not all finite numbers"
    if numpy.any(scale <= 0):
        return "holds scale values that are not all positive"
    residual = entry["residual_scale"]
    if not _is_number(residual) or not math.isfinite(residual) or residual <= 0:
        return "holds a residual scale that is not a positive number"
    return None


def _holds(value, family, cell):
    """What keeps a model file of the current method from holding together for its cell, or None.

    Every value that the writer takes is read from the fits, so a fit or quantity missing or of the
    wrong shape would otherwise end in a traceback, and a changed kind in wrong tables."""
    axes = list(family_module.get(family)["axes"])
    if value["axes"] != axes:
        return f"its axes {value['axes']!r} are not the family's {axes!r}"
    pairs = value["pairs"]
    if not isinstance(pairs, list) or not pairs:
        return "it holds no supply pair"
    for pair in pairs:
        if not isinstance(pair, list) or len(pair) != len(axes) or not all(map(_is_number, pair)):
            return f"pair {pair!r} is not {_counted(len(axes), 'voltage')} ({'/'.join(axes)})"
        try:
            family_module.check(family, tuple(zip(axes, pair)))
        except family_module.FamilyError as error:
            return str(error)
    arcs = [arc.name for arc in cell.arcs]
    rows = value["rows"]
    if (not isinstance(rows, dict) or sorted(rows) != sorted(arcs)
            or not all(_is_count(count) and count > 0 for count in rows.values())):
        return f"its rows {rows!r} are not a count of training rows for each of {', '.join(arcs)}"

    for group, (wanted, dimensions) in _expected(cell, axes).items():
        entries = value[group]
        if not isinstance(entries, list):
            return f"its {group} are not a list"
        found = set()
        for number, entry in enumerate(entries):
            where = f"entry {number} of its {group}"
            if not isinstance(entry, dict):
                return f"{where} is not a JSON object"
            absent = [name for name in GROUP_KEYS[group] + FIT_FIELDS if name not in entry]
            if absent:
                return f"{where} has no {', '.join(absent)}"
            key = tuple(entry[name] for name in GROUP_KEYS[group])
            if not all(isinstance(name, str) for name in key):
                return f"{where} has a {' or '.join(GROUP_KEYS[group])} that is not text"
            label = " ".join(key)
            if entry["kind"] not in KINDS:
                return f"{where} has the unknown kind {entry['kind']}"
            if key in found:
                return f"it holds the {GROUP_NOUNS[group]} of {label} twice"
            found.add(key)
            if key not in wanted:
                return f"{where} ({label}) is no {GROUP_NOUNS[group]} of {cell.name}"
            if entry["kind"] != wanted[key]:
                taker = key[1] if group in ("fits", "toggles") else f"a {GROUP_NOUNS[group]}"
                return f"{where} ({label}) has kind {entry['kind']} where {taker} takes {wanted[key]}"
            reason = _arrays_fault(entry, dimensions)
            if reason:
                return f"{where} ({label}) {reason}"
        for key in wanted:
            if key not in found:
                return f"it has no {GROUP_NOUNS[group]} of {' '.join(key)}"

    if "digest" not in value:
        return "no digest"
    if value["digest"] != content_digest(value):
        return "its content does not match its digest"
    return None


def load(family, cell_name, result=None, directory=None):
    """The saved model of a cell; with a training result, only if it was fitted on that data."""
    path = model_path(family, cell_name, directory)
    remedy = f"`knoll fit --family {family}` writes it"
    if not path.is_file():
        raise SurrogateError(f"no model {path}; {remedy}")
    value, reason = files.read_json(path, lambda entry: _fault(entry, family, cell_name))
    if reason is None and value["version"] != VERSION:
        raise SurrogateError(f"model {path} was fitted by method {value['version']}, not "
                             f"{VERSION}; {remedy} again")
    if reason is None:
        reason = _holds(value, family, cell_module.load(cell_name))
    if reason is None:
        try:
            model = Model(family, cell_name, tuple(value["axes"]), value["data"],
                          [tuple(pair) for pair in value["pairs"]], value["rows"],
                          {(entry["arc"], entry["quantity"]): Fit.from_json(entry)
                           for entry in value["fits"]},
                          {(entry["pin"], entry["edge"]): Fit.from_json(entry)
                           for entry in value["pincap"]},
                          {(entry["pin"], entry["quantity"]): Fit.from_json(entry)
                           for entry in value["toggles"]},
                          {(entry["when"], entry["rail"]): Fit.from_json(entry)
                           for entry in value["leakage"]})
        except (KeyError, TypeError, ValueError) as error:
            reason = f"an entry does not read ({error})"
    if reason:
        raise SurrogateError(f"model {path} cannot be used ({reason}); {remedy} again")
    if result is not None and model.data != digest(result):
        raise SurrogateError(f"model {path} was fitted on other training data; {remedy} again")
    return model


def fitted(family, cell, result, header=None, directory=None):
    """The cell's model: loaded while its training data is unchanged, else fitted and saved."""
    header = kit_header(header)
    path = model_path(family, cell.name, directory)
    if path.is_file():
        try:
            return load(family, cell.name, result, directory), False
        except SurrogateError:
            pass
    model = _fit_cell(family, cell, result, header)
    files.write_text(path, json.dumps(model.to_json()))
    return model, True


# leave-one-out errors of a fitted cell

@dataclass(frozen=True)
class Error:
    arc: str
    quantity: str
    pair: int
    volts: tuple
    slew: float
    load: float
    role: str
    value: float
    by_row: float  # share of the bound with the row left out
    by_pair: float  # share of the bound with the row's pair left out
    pair_judged: bool  # the pair lies inside the region of the others, so leaving it out interpolates


def errors(model, cell, result, header=None):
    """Leave-one-row-out and leave-one-pair-out error of every row of every arc and quantity."""
    header = kit_header(header)
    axes = model.axes
    found = []
    for arc in cell.arcs:
        records, raw, slews, numbers = arc_data(result, arc.name, axes)
        shifts = half_ramps(slews, header)
        pairs, judged = _judged([_pair_volts(record["supply"], axes) for record in records])
        rows = [[index] for index in range(len(records))]
        for quantity in batch.quantities(cell):
            fit_ = model.fits[(arc.name, quantity)]
            kind = kind_of(quantity)
            actual = numpy.array([record[quantity] for record in records])
            targets = forward(kind, actual, shifts)
            by_row = share(kind, backward(kind, left_out(fit_, raw, targets, rows), shifts),
                           actual, header)
            by_pair = share(kind, backward(kind, left_out(fit_, raw, targets,
                                                          list(pairs.values())), shifts),
                            actual, header)
            for index, record in enumerate(records):
                volts = _pair_volts(record["supply"], axes)
                found.append(Error(arc.name, quantity, numbers[index], volts, record["slew"],
                                   record["load"], record["role"], float(actual[index]),
                                   float(by_row[index]), float(by_pair[index]), judged[volts]))
    found += toggle_errors(model, cell, result, header)
    return found


def _judged(volts_of_rows):
    """Row indices of each pair, and whether each pair lies inside the region of the others."""
    pairs = {}
    for index, volts in enumerate(volts_of_rows):
        pairs.setdefault(volts, []).append(index)
    judged = {}
    for volts in pairs:
        others = [other for other in pairs if other != volts]
        judged[volts] = len(others) > 0 and design.inside(volts, others)
    return pairs, judged


def toggle_errors(model, cell, result, header):
    """Leave-one-row-out and leave-one-pair-out error of every input-pin energy; the pin stands
    in the arc's place and the load is 0."""
    found = []
    for pin, _ in cell.toggles():
        records, raw = toggle_data(result, pin, model.axes)
        pairs, judged = _judged([_pair_volts(record["supply"], model.axes) for record in records])
        rows = [[index] for index in range(len(records))]
        for quantity in toggle.quantities(cell):
            fit_ = model.toggles[(pin, quantity)]
            actual = numpy.array([record[quantity] for record in records])
            by_row = share("energy", left_out(fit_, raw, actual, rows), actual, header)
            by_pair = share("energy", left_out(fit_, raw, actual, list(pairs.values())), actual,
                            header)
            for index, record in enumerate(records):
                volts = _pair_volts(record["supply"], model.axes)
                found.append(Error(pin, quantity, record["pair"], volts, record["slew"], 0.0,
                                   TOGGLE_ROLE, float(actual[index]), float(by_row[index]),
                                   float(by_pair[index]), judged[volts]))
    return found


def _pair_errors(kind, fit_, volts, values, header):
    """(volts, share, judged) of each pair of a fit over the rails alone, the pair left out."""
    targets = forward(kind, values)
    groups = [[index] for index in range(len(values))]
    shares = share(kind, backward(kind, left_out(fit_, volts, targets, groups)), values, header)
    found = []
    for index, point in enumerate(volts):
        others = [tuple(other) for j, other in enumerate(volts) if j != index]
        found.append((tuple(point), float(shares[index]), bool(others) and design.inside(tuple(point), others)))
    return found


def capacitance_errors(model, cell, result, header=None):
    """Leave-one-pair-out error of each pin capacitance, as (pin, edge, volts, share, judged)."""
    header = kit_header(header)
    found = []
    for (pin, edge), fit_ in model.pincap.items():
        _, volts, values = pincap_data(result, pin, edge, model.axes)
        found += [(pin, edge, *error) for error in _pair_errors("capacitance", fit_, volts, values, header)]
    return found


def leakage_errors(model, cell, result, header=None):
    """Leave-one-pair-out error of each state's leakage per rail, as (when, rail, volts, share, judged)."""
    header = kit_header(header)
    found = []
    for (when, rail), fit_ in model.leakage.items():
        _, volts, values = leakage_data(result, when, rail, model.axes)
        found += [(when, rail, *error) for error in _pair_errors("leakage", fit_, volts, values, header)]
    return found


def worst(items, key):
    """The item with the largest key; at least one is needed."""
    items = list(items)
    if not items:
        raise SurrogateError("no errors to compare")
    return max(items, key=key)


# tables at a supply pair

def quantities_of(model, arc):
    return [quantity for name, quantity in model.fits if name == arc]


def _grid(model, arc, slews, loads, volts, header):
    """Every quantity on a grid, as {quantity: rows over slew of values over load}."""
    points = [(slew, load) for slew in slews for load in loads]
    tables = {}
    for quantity in quantities_of(model, arc):
        values = model.timing(arc, quantity, [p[0] for p in points], [p[1] for p in points], volts,
                              header)
        tables[quantity] = numpy.reshape(values, (len(slews), len(loads)))
    return tables


def index_grid(model, arc, slews, loads, volts, header):
    """The kit's index plus each interval midpoint where linear interpolation of the model misses
    the model's own midpoint value by more than a fifth of the bound."""
    base = _grid(model, arc, slews, loads, volts, header)
    across = _grid(model, arc, midpoints(slews), loads, volts, header)
    down = _grid(model, arc, slews, midpoints(loads), volts, header)
    extra_slews = [middle for i, middle in enumerate(midpoints(slews))
                   if any(midpoint_needed(q, base[q][i][j], base[q][i + 1][j], across[q][i][j], header)
                          for q in base for j in range(len(loads)))]
    extra_loads = [middle for j, middle in enumerate(midpoints(loads))
                   if any(midpoint_needed(q, base[q][i][j], base[q][i][j + 1], down[q][i][j], header)
                          for q in base for i in range(len(slews)))]
    return sorted(slews + extra_slews), sorted(loads + extra_loads)


def slew_grid(model, pin, slews, volts, header):
    """The kit's slew index plus each midpoint that an input pin's energies need, as index_grid."""
    names = [quantity for name, quantity in model.toggles if name == pin]
    base = {q: model.energy(pin, q, slews, volts) for q in names}
    middle = {q: model.energy(pin, q, midpoints(slews), volts) for q in names}
    extra = [point for i, point in enumerate(midpoints(slews))
             if any(midpoint_needed(q, base[q][i], base[q][i + 1], middle[q][i], header) for q in names)]
    return sorted(slews + extra)


def spread_shares(model, arc, quantity, slews, loads, volts, header=None):
    """The Gaussian process's predictive standard deviation at each point, carried through the fit's
    transform to the quantity's own scale, as a share of the proof's bound at the predicted value."""
    header = kit_header(header)
    fit_ = model.fits[(arc, quantity)]
    volts = numpy.broadcast_to(numpy.asarray(volts, dtype=float), (len(slews), len(model.axes)))
    raw = raw_inputs(slews, loads, volts)
    shifts = half_ramps(slews, header)
    deviation = fit_.spread(raw)
    value = fit_.predict(raw, shifts)
    if fit_.kind == "energy":
        scale = kit.femtojoules(header)
        return deviation * scale / numpy.array([table.energy_bound(v) for v in value * scale])
    scale = header.time_scale / 1e-12
    # ln(delay + half ramp) and ln(transition) move their values by the value times the deviation
    moved = (value + shifts if fit_.kind == "delay" else value) * deviation * scale
    return moved / numpy.array([table.bound(v) for v in numpy.abs(value) * scale])


def steps_of(arc, tables, index_1, index_2, header):
    """Steps down with load by more than a tenth of the bound of an arc's delay and transition
    tables ({quantity: rows over slew of values over load, in library units})."""
    scale = header.time_scale / 1e-12
    found = []
    for quantity in batch.QUANTITIES:
        rows = numpy.asarray(tables[quantity], dtype=float) * scale
        for slew, drops in zip(index_1, table.load_steps(rows)):
            found += [Step(arc, quantity, slew, index_2[j], index_2[j + 1], drop, limit)
                      for j, drop, limit in drops]
    return found


def written_tables(model, arc, slews, loads, volts, header):
    """The grid that the writer takes at a pair, and every quantity on it."""
    index_1, index_2 = index_grid(model, arc, slews, loads, volts, header)
    return index_1, index_2, _grid(model, arc, index_1, index_2, volts, header)


def refusals(model, cell, volts, header=None, indices=None):
    """Every step down with load that the writer refuses in a cell's tables at a pair; indices
    are the kit's slews and loads of the cell, read from the kit when not given."""
    header = kit_header(header)
    slews, loads = indices or kit.read_indices(cell.name)
    found = []
    for arc in cell.arcs:
        index_1, index_2, tables = written_tables(model, arc.name, slews, loads, volts, header)
        found += steps_of(arc.name, tables, index_1, index_2, header)
    return found


def check_pair(model, volts):
    """Refuse a pair outside the region that the model's training pairs enclose."""
    if not design.inside(volts, model.pairs):
        raise SurrogateError(f"{model.cell}: pair {'/'.join(f'{v:.2f}' for v in volts)} lies outside "
                             f"the trained region, {design.region(model.family, model.pairs)}, and "
                             f"is not extrapolated")


def table_result(model, cell, corner, header=None):
    """A cell's tables and pin capacitances at a corner, in the form that the writer takes."""
    header = kit_header(header)
    volts = tuple(corner.volts[axis] for axis in model.axes)
    check_pair(model, volts)
    slews, loads = kit.read_indices(cell.name)
    arcs = {}
    steps = []
    for arc in cell.arcs:
        index_1, index_2, tables = written_tables(model, arc.name, slews, loads, volts, header)
        steps += steps_of(arc.name, tables, index_1, index_2, header)
        arcs[arc.name] = {"related": arc.related, "output": arc.output, "sense": arc.sense,
                          "when": arc.when_string, "index_1": index_1, "index_2": index_2,
                          "rows": model.rows[arc.name]}
        for quantity in batch.quantities(cell):
            values = tables[quantity]
            _finite(values, f"{cell.name} {arc.name} {quantity} at {corner.name}")
            arcs[arc.name][quantity] = [[float(value) for value in row] for row in values]
        _reachable(arcs[arc.name], index_1, index_2, header, f"{cell.name} {arc.name}", corner.name)
    pincap = {pin.name: {edge: model.capacitance(pin.name, edge, volts) for edge in ("rise", "fall")}
              for pin in cell.inputs}
    toggles = {}
    for pin, state in cell.toggles():
        index_1 = slew_grid(model, pin, slews, volts, header)
        toggles[pin] = {"when": toggle.when_string(state), "index_1": index_1}
        for quantity in toggle.quantities(cell):
            values = model.energy(pin, quantity, index_1, volts)
            _finite(values, f"{cell.name} input {pin} {quantity} at {corner.name}")
            toggles[pin][quantity] = [float(value) for value in values]
    currents = {toggle.when_string(state): {rail: model.current(toggle.when_string(state), rail, volts)
                                            for rail in cell.power_rails()}
                for state in leakage.states(cell)}
    result = {"cell": cell.name, "corner": corner.name, "supply": dict(corner.supply), "arcs": arcs,
              "pincap": pincap, "toggles": toggles, "leakage": currents}
    # no value is reordered or clamped, because the cure is in the fit or the design
    if steps:
        raise RefusedTable(cell.name, corner.name, steps, result, header)
    return result


def _reachable(tables, index_1, index_2, header, what, corner_name):
    """Refuse a transition that is not positive and a delay at or below minus half the input ramp,
    which no output can give. Such a value comes from a broken model, never from the fit's error,
    so the command fails rather than leave the cell out."""
    nanoseconds = header.time_scale / 1e-9
    femtofarads = header.capacitance_scale / 1e-15
    limits = {"delay": -half_ramps(index_1, header), "transition": numpy.zeros(len(index_1))}
    for quantity in batch.QUANTITIES:
        kind = kind_of(quantity)
        values = numpy.asarray(tables[quantity], dtype=float)
        bad = numpy.argwhere(values <= limits[kind][:, None])
        if not len(bad):
            continue
        i, j = bad[0]
        where = (f"{what} {quantity} at {corner_name}: the written table holds "
                 f"{values[i, j] * nanoseconds:.4g} ns at slew {index_1[i] * nanoseconds:.4g} ns, "
                 f"load {index_2[j] * femtofarads:.4g} fF")
        if kind == "delay":
            raise SurrogateError(f"{where}, at or below minus half the input ramp "
                                 f"({limits[kind][i] * nanoseconds:.4g} ns)")
        raise SurrogateError(f"{where}, which is not positive")


def _finite(values, what):
    if not numpy.all(numpy.isfinite(values)):
        raise SurrogateError(f"{what}: the model gives a value that is not finite")
