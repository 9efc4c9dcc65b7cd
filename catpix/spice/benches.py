"""The ngspice benches of the front end, with the window and the bias from its parameters."""

from __future__ import annotations

from pathlib import Path

import jinja2

from catpix.params import PFET, FrontEndParams
from catpix.spice.netlist import save

NAMES = ("ktc", "offset", "pwm", "ramp", "supply")

# the ramp bench's photocurrent makes PD fall 0.3 V in 95 us near VREF
RAMP_SLOPE_MV_US = 0.3 / 95 * 1e3

# seconds of one run at tt on the schematic and on the extracted netlist, measured with
# one ngspice thread on an 8-core machine; the runner's hang guard is ten times these
NORMAL_S = {
    "ktc": {"schematic": 4.0, "extracted": 6.0},
    "offset": {"schematic": 6.0, "extracted": 7.0},
    "pwm": {"schematic": 8.0, "extracted": 30.0},
    "ramp": {"schematic": 6.0, "extracted": 8.0},
    "supply": {"schematic": 5.0, "extracted": 10.0},
}


def _environment(loader: jinja2.BaseLoader) -> jinja2.Environment:
    return jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def context(params: FrontEndParams, source: str) -> dict:
    """What a bench template may name: the window, the bias current and the bias diode."""
    comparator = params.comparator
    bias = comparator.bias

    def bias_diode(supply: str) -> str:
        # the diode repeats the bias unit as the block's mirrors count it
        return "\n".join(
            f"XB{index} vbp vbp {supply} {supply} {PFET} w={bias.finger_w:g} l={bias.l:g}"
            for index in range(1, bias.instances + 1))

    return {
        "source": source,
        "vrst": f"{params.window.vrst:g}",
        "vref": f"{params.window.vref:g}",
        "bias_current": f"{comparator.bias_current_na:g}n",
        "bias_diode": bias_diode,
    }


def render_text(text: str, params: FrontEndParams, source: str = "the default parameters",
                **names) -> str:
    """A bench template given as text, such as a test's own deck, with any names it adds."""
    try:
        template = _environment(jinja2.BaseLoader()).from_string(text)
        return template.render(context(params, source) | names)
    except jinja2.TemplateError as error:
        raise ValueError(f"bench template does not render: {error}") from None


def render(params: FrontEndParams, source: str = "the default parameters") -> dict[str, str]:
    """Every bench deck, by name."""
    environment = _environment(jinja2.PackageLoader("catpix", "spice/templates/benches"))
    values = context(params, source)
    return {name: environment.get_template(f"{name}.sp.j2").render(values) for name in NAMES}


def write(decks: dict[str, str], folder: Path) -> None:
    for name, text in decks.items():
        save(text, Path(folder) / f"{name}.sp")
