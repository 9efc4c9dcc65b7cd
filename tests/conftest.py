import contextlib
import hashlib
import io
import json
import shutil
from functools import cache
from pathlib import Path

import pytest

from catpix.spice import runner
from catpix.spice.runner import Result, Run, SimulationError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIGNOFF = ROOT / "build" / "signoff" / "frontend"


@pytest.fixture
def root() -> Path:
    return ROOT


# what `signoff run signoff/frontend.toml` simulated on the extracted netlist; the
# extracted tests read these runs in place of simulating the same decks again

def _digest(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


@cache
def _signoff_inputs() -> dict[str, str]:
    report = SIGNOFF / "report.json"
    if not report.is_file():
        pytest.fail(f"{report} is missing: the extracted tests read the runs of `signoff run "
                    f"signoff/frontend.toml`, so `make signoff` must run first")
    try:
        inputs = json.loads(report.read_text())["inputs"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        pytest.fail(f"{report} has no readable inputs: {error!r}")
    # the GDS carries the time it was written, so the extracted netlists are compared
    judged = SIGNOFF / "netlists" / "pixel_frontend.spice"
    for path in (judged, runner.EXTRACTED):
        if not path.is_file():
            pytest.fail(f"{path} is missing; run `make extract` and `make signoff`")
    if judged.read_bytes() != runner.EXTRACTED.read_bytes():
        pytest.fail(f"signoff simulated {judged}, which is not the extraction of the layout "
                    f"built now ({runner.EXTRACTED}); run `make signoff`")
    return inputs


@cache
def signed_off(bench: str, corner: str) -> Result:
    """The run that signoff made of build/benches/BENCH.sp at CORNER, with its figures."""
    inputs = _signoff_inputs()
    deck = ROOT / "build" / "benches" / f"{bench}.sp"
    if inputs.get(f"build/benches/{bench}.sp") != _digest(deck):
        pytest.fail(f"signoff's run of {deck} is of another deck than the one built now; "
                    f"run `make signoff`")
    folder = SIGNOFF / "spec" / bench / corner
    log = folder / "run.log"
    if not log.is_file():
        pytest.fail(f"signoff left no {log}")
    run = Run(f"signoff-{bench}-{corner}", deck.read_text(), runner.corner(corner),
              netlist=SIGNOFF / "netlists" / "pixel_frontend.spice")
    text = log.read_text()
    try:
        figures = runner.parse(text, run.name)
    except SimulationError as error:
        pytest.fail(f"{log}: {error}")
    return Result(run, figures, folder, text)


def signed_off_sigma(corner: str, samples: int) -> float:
    """The offset_sigma that signoff took over `samples` samples of the extracted netlist."""
    from catpix import offset_estimate

    inputs = _signoff_inputs()
    deck = ROOT / "build" / "benches" / "offset.sp"
    if inputs.get("build/benches/offset.sp") != _digest(deck):
        pytest.fail(f"signoff's offset runs are of another deck than {deck}; run `make signoff`")
    try:
        return offset_estimate.values_sigma(SIGNOFF / "spec" / "values.csv", corner, samples,
                                             False)
    except offset_estimate.EstimateError as error:
        pytest.fail(str(error))


# the short study of the landed design, shared by its own tests and by the ramp's readings

@pytest.fixture(scope="session")
def landed_study(tmp_path_factory):
    """The JSON, the printed text and the results of a two-sample study of the landed sizes."""
    from catpix.cli import main

    folder = tmp_path_factory.mktemp("landed_study")
    params = folder / "pytest_landed.toml"
    shutil.copyfile(ROOT / "params" / "study" / "landed.toml", params)
    out = folder / "study"
    found: dict[str, Result] = {}
    simulate_all = runner.simulate_all

    def recording(runs, workers=None):
        results = simulate_all(runs, workers=workers)
        found.update((result.run.name, result) for result in results)
        return results

    printed = io.StringIO()
    with pytest.MonkeyPatch.context() as patch, contextlib.redirect_stdout(printed):
        patch.setattr(runner, "simulate_all", recording)
        status = main(["study", str(params), "--samples", "2", "--out", str(out)])
    return {"status": status, "out": out, "printed": printed.getvalue(), "results": found}
