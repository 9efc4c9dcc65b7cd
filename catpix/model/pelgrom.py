"""Threshold mismatch A_VT of nfet_01v8 and pfet_01v8, fitted from ngspice mismatch runs."""

from __future__ import annotations

import functools
import math
import re
import tomllib
from tokenize import TokenError
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy
import sympy
from scipy import stats

from catpix.params import MAX_LENGTH_UM, MIN_LENGTH_UM, MIN_WIDTH_UM, NFET, PFET
from catpix.spice import runner
from catpix.spice.runner import BenchError, Run

TABLE = Path(__file__).resolve().parent / "avt_fit.toml"
SHORT_TABLE = runner.ROOT / "build" / "fit" / "avt_fit_short.toml"
TEMPLATE = "pair.sp.j2"

MODELS = {"nfet": NFET, "pfet": PFET}
# each side's source and body
RAILS = {"nfet": "vss", "pfet": "vdd"}

# five sizes a device type, W / L in um, which hold the law
SIZES = {
    "nfet": ((0.42, 20.0), (1.0, 8.0), (2.0, 8.0), (7.0, 1.0), (10.0, 0.5)),
    "pfet": ((0.42, 4.0), (1.0, 0.5), (3.0, 3.0), (6.0, 3.0), (10.0, 20.0)),
}
SHORT_SIZES = {"nfet": ((0.42, 20.0), (7.0, 1.0)), "pfet": ((3.0, 3.0), (6.0, 3.0))}
# the shortest channel stands beside the law, because part of its threshold does not
# reach the gate
BESIDE = {"nfet": ((10.0, 0.15),), "pfet": ((10.0, 0.15),)}
# the 6 / 3 pfet drawn as two 3 / 3 units a side
UNITS_CASE = ("pfet", 3.0, 3.0, 2)
LAW_SHORTEST_L_UM = 0.5

SAMPLES = 40
CORNER = "tt"
# drain current a square, weak and strong inversion
CURRENT_LOW_A = 10e-9
CURRENT_HIGH_A = 10e-6
NORMAL_S = 4.0

# agreement bands of the fit's own checks
SAMPLE_CONFIDENCE = 0.999
REACH_TOLERANCE = 0.05
SPREAD_TOLERANCE = 0.03
RESIDUAL_TOLERANCE = 0.05
AREA_RATIO_TOLERANCE = 0.03
# a process with A_beta = 1 % um would show 0.24 % on the largest pair here, 18 um2
BETA_OWN_LIMIT_PCT = 0.05

FIGURES = ("gate_low_mv", "drive_low_mv", "shift_mv", "gate_high_mv", "drive_high_mv")


class FitError(ValueError):
    """A size, sample set, kit or table of the A_VT fit is missing or unusable."""


@dataclass(frozen=True)
class Size:
    device: str
    w: float
    l: float
    units: int = 1

    def __post_init__(self) -> None:
        if self.device not in MODELS:
            raise FitError(f"device must be one of {', '.join(MODELS)}, got {self.device!r}")
        for name in ("w", "l"):
            value = getattr(self, name)
            if not _finite(value) or value <= 0:
                raise FitError(f"{self.device} {name} must be a finite number of um above 0, "
                               f"got {value!r}")
        if self.w < MIN_WIDTH_UM - 1e-9 or not MIN_LENGTH_UM - 1e-9 <= self.l <= MAX_LENGTH_UM + 1e-9:
            raise FitError(f"{self.device} {self.w:g} / {self.l:g} um is outside the kit's bins "
                           f"(W from {MIN_WIDTH_UM} um, L from {MIN_LENGTH_UM} to {MAX_LENGTH_UM} um)")
        if isinstance(self.units, bool) or not isinstance(self.units, int) or self.units < 1:
            raise FitError(f"{self.device} units must be a whole number from 1, got {self.units!r}")

    @property
    def label(self) -> str:
        return f"{self.device}-{self.w:g}x{self.l:g}-u{self.units}"

    @property
    def area_um2(self) -> float:
        return self.w * self.l * self.units


@dataclass(frozen=True)
class Sample:
    """One seed of one size: the threshold and current-factor differences of its pair."""

    threshold_mv: float
    beta: float
    shift_mv: float


@dataclass(frozen=True)
class SizeFit:
    size: Size
    samples: int
    sigma_mv: float
    sample_mv_um: float
    kit_mv_um: float
    reach: float
    fitted_mv_um: float
    beta_sigma_pct: float
    beta_own_pct: float
    worst_residual: float

    @property
    def sample_ratio(self) -> float:
        return self.sample_mv_um / self.kit_mv_um


def _finite(value) -> bool:
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def sizes(short: bool = False) -> list[Size]:
    found = [Size(device, w, l) for device, pairs in (SHORT_SIZES if short else SIZES).items()
             for w, l in pairs]
    if not short:
        found += [Size(device, w, l) for device, pairs in BESIDE.items() for w, l in pairs]
    return found + [Size(*UNITS_CASE)]


# the kit's own expression

@dataclass(frozen=True)
class KitMismatch:
    """Per-device threshold sigma of the kit, sw_mm_vth0 g(W, L) / sqrt(W L units), in V."""

    device: str
    constant_v_um: float
    geometry: sympy.Expr

    def factor(self, w: float, l: float) -> float:
        return float(sympy.lambdify((_W, _L), self.geometry, "math")(w, l))

    def device_sigma_v(self, w: float, l: float, units: int = 1) -> float:
        return self.constant_v_um * self.factor(w, l) / math.sqrt(w * l * units)

    def pair_mv_um(self, w: float, l: float) -> float:
        """A_VT of the pair at W / L, sqrt(2) sw_mm_vth0 g(W, L), in mV um."""
        return math.sqrt(2) * self.constant_v_um * 1e3 * self.factor(w, l)


_W, _L = sympy.symbols("w l", positive=True)
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
CARD_VALUE = re.compile(r"^\+?\s*(\w+)\s*=\s*(\{.*\}|'.*'|[^\s;]+)")


def _kit_file(kit: str, name: str) -> Path:
    try:
        folder = runner.kit_folder(kit)
    except BenchError as error:
        raise FitError(str(error)) from None
    path = folder / "libs.tech" / "combined" / "continuous" / name
    if not path.is_file():
        raise FitError(f"kit {kit} has no {path}")
    return path


def _expression(text: str, where: str) -> sympy.Expr:
    gauss = sympy.Symbol("gauss")
    body = re.sub(r"AGAUSS\([^()]*\)", "gauss", text.strip().strip("{}'"), flags=re.IGNORECASE)
    names = {name: sympy.Symbol(name, positive=True) for name in IDENTIFIER.findall(body)
             if name != "sqrt"}
    names.update(gauss=gauss, sqrt=sympy.sqrt, w=_W, l=_L)
    try:
        return sympy.parse_expr(body, local_dict=names)
    except (SyntaxError, TypeError, ValueError, TokenError, sympy.SympifyError) as error:
        raise FitError(f"{where}: cannot read {text.strip()!r}: {error}") from None


def _subcircuit_values(path: Path, model: str) -> dict[str, str]:
    """The parameter cards and instance line of the kit's subcircuit `model`, by name."""
    lines = path.read_text(errors="replace").splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(model)}\s", line.strip(), re.IGNORECASE)),
                 None)
    if start is None:
        raise FitError(f"{path} has no subcircuit {model}")
    values: dict[str, str] = {}
    for line in lines[start + 1:]:
        text = line.strip()
        if text.lower().startswith((".ends", ".model")):
            break
        for part in re.split(r"\s(?=\w+\s*=\s*\{)", text):
            match = CARD_VALUE.match(part.strip())
            if match and match.group(2).startswith("{"):
                values[match.group(1)] = match.group(2)
    return values


def kit_mismatch(device: str, kit: str = runner.KIT) -> KitMismatch:
    """The kit's per-device threshold mismatch of `device`, read from the kit's model files."""
    if device not in MODELS:
        raise FitError(f"device must be one of {', '.join(MODELS)}, got {device!r}")
    globals_path = _kit_file(kit, "models_global.spice")
    fets = _kit_file(kit, "models_fet.spice")
    # the model file holds some 40 000 lines, so each file is read once while it is unchanged
    return _read_kit(device, globals_path, globals_path.stat().st_mtime_ns, fets,
                     fets.stat().st_mtime_ns)


@functools.lru_cache(maxsize=16)
def _read_kit(device: str, globals_path: Path, _globals_time: int, fets: Path,
              _fets_time: int) -> KitMismatch:
    model = MODELS[device]
    name = f"sw_mm_vth0_{model}"
    match = re.search(rf"^\+?\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)",
                      globals_path.read_text(errors="replace"), re.MULTILINE)
    if not match:
        raise FitError(f"{globals_path} does not set {name}")
    constant = float(match.group(1))

    values = _subcircuit_values(fets, model)
    if "delvto" not in values:
        raise FitError(f"{fets}: subcircuit {model} sets no delvto")
    delvto = _expression(values["delvto"], f"{fets} {model} delvto")
    if "swx_vth" in values:
        delvto = delvto.subs(sympy.Symbol("swx_vth", positive=True),
                             _expression(values["swx_vth"], f"{fets} {model} swx_vth"))
    coefficient = sympy.diff(delvto, sympy.Symbol("gauss"))
    switches = {sympy.Symbol(switch, positive=True): 1
                for switch in ("mismatch_factor", "MC_MM_SWITCH", "mult")}
    switches[sympy.Symbol(name, positive=True)] = 1
    geometry = sympy.simplify(coefficient.subs(switches) * sympy.sqrt(_W * _L))
    if coefficient == 0 or geometry.free_symbols - {_W, _L}:
        raise FitError(f"{fets}: the mismatch term of {model} is not sw_mm_vth0 times a "
                       f"function of w and l: {coefficient}")
    return KitMismatch(device, constant, geometry)


# runs

def deck(size: Size) -> str:
    model = MODELS[size.device]
    inner = f"m{model}"
    environment = jinja2.Environment(
        loader=jinja2.PackageLoader("catpix", "spice/templates/fit"),
        undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    squares = size.w / size.l
    return environment.get_template(TEMPLATE).render(
        model=model, inner=inner, probe=f"m.xa1.{inner}", channel=size.device[0],
        rail=RAILS[size.device], w=f"{size.w:g}", l=f"{size.l:g}", units=size.units,
        current_low=f"{CURRENT_LOW_A * squares:.6g}", current_high=f"{CURRENT_HIGH_A * squares:.6g}")


def plan(chosen: list[Size], kit: str = runner.KIT, samples: int = SAMPLES) -> list[Run]:
    corner = runner.corner(CORNER)
    return [Run(f"fit-{size.label}-s{runner.SEED_BASE + sample}", deck(size), corner,
                netlist=None, sample=sample, expect=FIGURES, normal_s=NORMAL_S, kit=kit)
            for size in chosen for sample in range(samples)]


def sample(figures: dict[str, float], where: str = "run") -> Sample:
    """Threshold and current-factor difference from the gate differences at two currents.

    The gate difference at a current is the threshold difference less the current
    factor's share, I/gm times its relative difference, so two currents give both.
    """
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise FitError(f"{where}: figure(s) {', '.join(missing)} missing")
    for name in FIGURES:
        if not _finite(figures[name]):
            raise FitError(f"{where}: figure {name} is {figures[name]!r}, not a finite number")
    low, high = figures["drive_low_mv"], figures["drive_high_mv"]
    if not 0 < low < high:
        raise FitError(f"{where}: I/gm must rise from the weak to the strong level, got "
                       f"{low:g} mV and {high:g} mV")
    beta = (figures["gate_low_mv"] - figures["gate_high_mv"]) / (high - low)
    return Sample(figures["gate_low_mv"] + low * beta, beta, figures["shift_mv"])


def summarise(size: Size, found: list[Sample], kit: KitMismatch) -> SizeFit:
    if kit.device != size.device:
        raise FitError(f"{size.label}: kit expression is for {kit.device}")
    if len(found) < 2:
        raise FitError(f"{size.label}: at least two samples are needed, got {len(found)}")
    threshold = numpy.array([item.threshold_mv for item in found])
    shift = numpy.array([item.shift_mv for item in found])
    beta = numpy.array([item.beta for item in found])
    sigma = float(numpy.std(threshold, ddof=1))
    kit_sigma_mv = math.sqrt(2) * kit.device_sigma_v(size.w, size.l, size.units) * 1e3
    root_area = math.sqrt(size.area_um2)
    if not numpy.any(shift):
        raise FitError(f"{size.label}: the drawn shifts are all zero; the runs had no mismatch")
    reach = float(numpy.dot(threshold, shift) / numpy.dot(shift, shift))
    # the current factor follows the threshold through the mobility; what is left is its own
    follow = float(numpy.dot(beta, shift) / numpy.dot(shift, shift))
    return SizeFit(
        size=size, samples=len(found), sigma_mv=sigma, sample_mv_um=sigma * root_area,
        kit_mv_um=kit_sigma_mv * root_area, reach=reach,
        fitted_mv_um=reach * kit_sigma_mv * root_area,
        beta_sigma_pct=float(numpy.std(beta, ddof=1)) * 100,
        beta_own_pct=float(numpy.std(beta - follow * shift, ddof=1)) * 100,
        worst_residual=worst_residual(threshold - reach * shift, kit_sigma_mv))


def worst_residual(residuals, sigma_mv: float) -> float:
    """The largest departure of a sample from the reach line, in units of the kit's sigma."""
    values = [abs(float(value)) for value in residuals]
    if not values:
        raise FitError("no residuals to judge")
    if not all(math.isfinite(value) for value in values):
        raise FitError(f"a residual is not finite: {values}")
    return max(values) / sigma_mv


def fit(chosen: list[Size] | None = None, kit: str = runner.KIT, workers: int | None = None,
        samples: int = SAMPLES) -> list[SizeFit]:
    chosen = sizes() if chosen is None else chosen
    expressions = {device: kit_mismatch(device, kit) for device in {size.device for size in chosen}}
    runs = plan(chosen, kit, samples)
    results = runner.simulate_all(runs, workers=workers)
    fits = []
    for index, size in enumerate(chosen):
        group = results[index * samples:(index + 1) * samples]
        found = [sample(result.figures, result.run.name) for result in group]
        fits.append(summarise(size, found, expressions[size.device]))
    return fits


# checks

def sample_band(samples: int, confidence: float = SAMPLE_CONFIDENCE) -> tuple[float, float]:
    """Two-sided interval of a sample sigma over the true one, for `samples` normal draws."""
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise FitError(f"samples must be a whole number from 2, got {samples!r}")
    tail = (1 - confidence) / 2
    degrees = samples - 1
    return (math.sqrt(stats.chi2.ppf(tail, degrees) / degrees),
            math.sqrt(stats.chi2.ppf(1 - tail, degrees) / degrees))


def in_law(size: Size) -> bool:
    return size.units == 1 and size.l >= LAW_SHORTEST_L_UM - 1e-9


def spread(values) -> float:
    """Largest over least, less one."""
    values = [float(value) for value in values]
    if not values or min(values) <= 0:
        raise FitError(f"spread needs positive values, got {values}")
    return max(values) / min(values) - 1


def problems(fits: list[SizeFit]) -> list[str]:
    """Every way in which the fit disagrees with the kit's expression or with itself."""
    found = []
    for item in fits:
        low, high = sample_band(item.samples)
        label = item.size.label
        if not low <= item.sample_ratio <= high:
            found.append(f"{label}: sample A_VT over the kit's is {item.sample_ratio:.3f}, "
                         f"outside {low:.3f} to {high:.3f} for {item.samples} samples")
        if in_law(item.size) and abs(item.reach - 1) > REACH_TOLERANCE:
            found.append(f"{label}: {item.reach:.3f} of the drawn threshold reaches the gate, "
                         f"more than {REACH_TOLERANCE:.0%} from 1")
        # parallel units average their thresholds through the exponential, not linearly
        if item.size.units == 1 and item.worst_residual > RESIDUAL_TOLERANCE:
            found.append(f"{label}: a sample leaves the reach line by {item.worst_residual:.3f} "
                         f"of the kit's sigma, more than {RESIDUAL_TOLERANCE}")
        if item.beta_own_pct > BETA_OWN_LIMIT_PCT:
            found.append(f"{label}: current-factor mismatch of its own, sigma "
                         f"{item.beta_own_pct:.4f} %, is above {BETA_OWN_LIMIT_PCT} %")

    # every size sees the same draws, so the ratios to the kit differ only by the model
    for device in MODELS:
        ratios = [item.sample_ratio for item in fits if item.size.device == device
                  and in_law(item.size)]
        if len(ratios) >= 2 and spread(ratios) > SPREAD_TOLERANCE:
            found.append(f"{device}: sample A_VT over the kit's spreads by {spread(ratios):.1%} "
                         f"over the sizes, more than {SPREAD_TOLERANCE:.0%}")

    area = area_ratios(fits)
    if "unit_over_whole" in area:
        ratio, expected = area["unit_over_whole"], area["unit_over_whole_expected"]
        if abs(ratio / expected - 1) > AREA_RATIO_TOLERANCE:
            found.append(f"3 / 3 against 6 / 3 pfet: sigma ratio {ratio:.3f}, not the root of "
                         f"the areas, {expected:.3f}")
    if "split_over_whole_fitted" in area:
        ratio = area["split_over_whole_fitted"]
        if abs(ratio - 1) > AREA_RATIO_TOLERANCE:
            found.append(f"two 3 / 3 units a side against one 6 / 3 pfet: fitted sigma ratio "
                         f"{ratio:.3f} for equal areas, more than {AREA_RATIO_TOLERANCE:.0%} from 1")
    return found


def area_ratios(fits: list[SizeFit]) -> dict[str, float]:
    """Sigma ratios of the 3 / 3 unit, the 6 / 3 device and the 6 / 3 pair split into units.

    The split pair draws four values where the whole one draws two, so its sample sigma
    carries scatter of its own, and only the fitted sigmas can be held to equal areas.
    """
    by_size = {(item.size.device, item.size.w, item.size.l, item.size.units): item for item in fits}
    device, w, l, units = UNITS_CASE
    whole = by_size.get((device, w * units, l, 1))
    unit = by_size.get((device, w, l, 1))
    split = by_size.get(UNITS_CASE)
    found = {}
    if whole and unit:
        found["unit_over_whole"] = unit.sigma_mv / whole.sigma_mv
        found["unit_over_whole_expected"] = math.sqrt(whole.size.area_um2 / unit.size.area_um2)
    if whole and split:
        found["split_over_whole"] = split.sigma_mv / whole.sigma_mv
        found["split_over_whole_fitted"] = (split.fitted_mv_um / math.sqrt(split.size.area_um2)) / (
            whole.fitted_mv_um / math.sqrt(whole.size.area_um2))
    return found


# the law and the committed table

def law(fits: list[SizeFit]) -> dict[str, float]:
    """A_VT(W, L) = a g(W, L) a device type: the mean reach over the law's sizes times the kit's."""
    constants = {}
    for device in MODELS:
        reaches = [item.reach for item in fits if item.size.device == device and in_law(item.size)]
        if not reaches:
            continue
        constants[device] = float(numpy.mean(reaches))
    return constants


def _number(value: float) -> str:
    return f"{value:.6g}"


def table_text(fits: list[SizeFit], kit: str, command: str) -> str:
    expressions = {device: kit_mismatch(device, kit) for device in MODELS}
    reaches = law(fits)
    lines = [
        f"# generated by `{command}` from catpix/model/pelgrom.py; edit that, not this file",
        f"# {SAMPLES} seeds ({runner.SEED_BASE} to {runner.SEED_BASE + SAMPLES - 1}) at each size, "
        f"corner {CORNER}, one ngspice run a seed",
        f'command = "{command}"',
        f'kit = "{kit}"',
        f'corner = "{CORNER}"',
        f"samples = {SAMPLES}",
        f"law_shortest_l_um = {LAW_SHORTEST_L_UM:g}",
    ]
    for device, reach in reaches.items():
        expression = expressions[device]
        lengths = [item.size.l for item in fits if item.size.device == device and in_law(item.size)]
        widths = [item.size.w for item in fits if item.size.device == device and in_law(item.size)]
        lines += [
            "",
            f"[law.{device}]",
            f"reach = {_number(reach)}",
            f"a_vt_mv_um = {_number(reach * math.sqrt(2) * expression.constant_v_um * 1e3)}",
            f"kit_mv_um = {_number(math.sqrt(2) * expression.constant_v_um * 1e3)}",
            f'geometry = "{sympy.sstr(expression.geometry)}"',
            f"w_um = [{min(widths):g}, {max(widths):g}]",
            f"l_um = [{min(lengths):g}, {max(lengths):g}]",
        ]
    for item in fits:
        lines += [
            "",
            "[[size]]",
            f'device = "{item.size.device}"',
            f"w_um = {item.size.w:g}",
            f"l_um = {item.size.l:g}",
            f"units = {item.size.units}",
            f"samples = {item.samples}",
            f"sigma_mv = {_number(item.sigma_mv)}",
            f"sample_mv_um = {_number(item.sample_mv_um)}",
            f"kit_mv_um = {_number(item.kit_mv_um)}",
            f"reach = {_number(item.reach)}",
            f"fitted_mv_um = {_number(item.fitted_mv_um)}",
            f"beta_sigma_pct = {_number(item.beta_sigma_pct)}",
            f"beta_own_pct = {_number(item.beta_own_pct)}",
            f"worst_residual = {_number(item.worst_residual)}",
        ]
    return "\n".join(lines) + "\n"


def load_table(path: Path = TABLE) -> dict:
    path = Path(path)
    if not path.is_file():
        raise FitError(f"A_VT table {path} does not exist; `python -m catpix fit` writes it")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise FitError(f"A_VT table {path} is not valid TOML: {error}") from None
    for key in ("kit", "samples", "law", "size"):
        if key not in table:
            raise FitError(f"A_VT table {path} lacks {key}")
    for device in MODELS:
        row = table["law"].get(device)
        if not isinstance(row, dict):
            raise FitError(f"A_VT table {path} has no law for {device}")
        for key in ("reach", "a_vt_mv_um", "w_um", "l_um"):
            if key not in row:
                raise FitError(f"A_VT table {path}: law.{device} lacks {key}")
        if not _finite(row["a_vt_mv_um"]) or row["a_vt_mv_um"] <= 0:
            raise FitError(f"A_VT table {path}: law.{device}.a_vt_mv_um is {row['a_vt_mv_um']!r}")
    return table


def a_vt(device: str, w: float, l: float, table: dict | None = None,
         kit: str = runner.KIT) -> float:
    """The fitted pair A_VT of `device` at W / L um, in mV um, inside the fitted range."""
    table = load_table() if table is None else table
    if device not in MODELS:
        raise FitError(f"device must be one of {', '.join(MODELS)}, got {device!r}")
    for name, value in (("W", w), ("L", l)):
        if not _finite(value) or value <= 0:
            raise FitError(f"{device} {name} must be a finite number of um above 0, got {value!r}")
    row = table["law"][device]
    if not (row["w_um"][0] - 1e-9 <= w <= row["w_um"][1] + 1e-9
            and row["l_um"][0] - 1e-9 <= l <= row["l_um"][1] + 1e-9):
        raise FitError(f"{device} {w:g} / {l:g} um is outside the fitted range, W from "
                       f"{row['w_um'][0]:g} to {row['w_um'][1]:g} um and L from "
                       f"{row['l_um'][0]:g} to {row['l_um'][1]:g} um")
    if table["kit"] != kit:
        raise FitError(f"the A_VT table was fitted on kit {table['kit']}, not {kit}")
    return row["a_vt_mv_um"] * kit_mismatch(device, kit).factor(w, l)


def rst_table(table: dict) -> str:
    """The committed fit as a reStructuredText table for the datasheet."""
    rows = [(f"{row['device']} {row['w_um']:g} / {row['l_um']:g}"
             + (f", {row['units']} units a side" if row["units"] > 1 else ""),
             f"{row['sigma_mv']:.3f}", f"{row['sample_mv_um']:.2f}", f"{row['kit_mv_um']:.2f}",
             f"{row['reach']:.3f}", f"{row['fitted_mv_um']:.2f}", f"{row['beta_sigma_pct']:.3f}",
             f"{row['beta_own_pct']:.4f}")
            for row in table["size"]]
    header = ("Size (W / L um)", "sigma (mV)", "Sample", "Kit", "Reach", "Fitted",
              "beta (%)", "Own beta (%)")
    widths = [max(len(line[index]) for line in rows + [header]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells) -> str:
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([
        f".. generated by `python -m catpix plot` from {TABLE.relative_to(runner.ROOT)}, which "
        f"`{table['command']}` wrote; edit neither",
        "", rule, line(header), rule, *(line(cells) for cells in rows), rule, ""])


def describe(fits: list[SizeFit], kit: str = runner.KIT) -> str:
    header = (f"{'size':<22} {'sigma/mV':>9} {'sample':>8} {'kit':>8} {'ratio':>6} "
              f"{'reach':>6} {'fitted':>8} {'beta/%':>7} {'own/%':>7} {'resid':>6}")
    lines = ["A_VT of the pair in mV um; sample is sigma sqrt(W L), kit the kit's expression, "
             "fitted the reach times the kit's", header]
    for item in fits:
        lines.append(
            f"{item.size.label:<22} {item.sigma_mv:>9.4f} {item.sample_mv_um:>8.3f} "
            f"{item.kit_mv_um:>8.3f} {item.sample_ratio:>6.3f} {item.reach:>6.3f} "
            f"{item.fitted_mv_um:>8.3f} {item.beta_sigma_pct:>7.3f} {item.beta_own_pct:>7.4f} "
            f"{item.worst_residual:>6.3f}")
    for device, reach in law(fits).items():
        constant = math.sqrt(2) * kit_mismatch(device, kit).constant_v_um * 1e3
        lines.append(f"law {device}: A_VT = {reach:.4f} x the kit's {constant:.3f} mV um x g(W, L)")
    for name, value in area_ratios(fits).items():
        lines.append(f"{name.replace('_', ' ')}: {value:.4f}")
    return "\n".join(lines)
