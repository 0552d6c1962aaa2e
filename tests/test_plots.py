import importlib.util
from pathlib import Path

import pytest

from kempas.measure import MeasureError

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "plots.py"
spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def log(folder, text):
    (folder / "command.log").write_text(text)
    return plots.Printed(folder)


def test_printed_figures_are_read(tmp_path):
    printed = log(tmp_path, "a = 0.8520\noffset_mv = -0.621\nnote: a line of text\n")
    assert printed["a"] == 0.852
    assert printed["offset_mv"] == -0.621
    assert "model_step_mean_19" not in printed


def test_a_missing_name_fails(tmp_path):
    printed = log(tmp_path, "a = 0.8520\n")
    with pytest.raises(MeasureError, match="prints no sampling_noise_uv"):
        printed["sampling_noise_uv"]


@pytest.mark.parametrize("value", ["0.85x", "nan", "inf"])
def test_a_garbled_value_fails(tmp_path, value):
    printed = log(tmp_path, f"a = {value}\n")
    with pytest.raises(MeasureError, match="is not a number"):
        printed["a"]


def test_a_name_printed_twice_fails(tmp_path):
    printed = log(tmp_path, "wake_ns = 568.2\nwake_ns = 563.8\n")
    with pytest.raises(MeasureError, match="2 times"):
        printed["wake_ns"]


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        plots.Printed(tmp_path)
