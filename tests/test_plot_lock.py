"""Lock transient plot tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_lock  # noqa: E402


def write_table(path, rows, header="time_us,transistor_ps,model_ps"):
    path.write_text(header + "\n" + "\n".join(",".join(f"{value:.6f}" for value in row) for row in rows) + "\n")
    return path


def test_step_response_known_columns(tmp_path):
    rows = [(0.2 + 0.01 * k, -200.0 if k >= 20 else 0.0, -190.0 if k >= 20 else 1.0) for k in range(50)]
    time_us, transistor, model = plot_lock.read_step_response(write_table(tmp_path / "step.csv", rows))
    assert time_us[0] == pytest.approx(0.2)
    assert transistor[25] == pytest.approx(-200.0)
    assert model[25] == pytest.approx(-190.0)
    assert model[0] == pytest.approx(1.0)


def test_plot_writes_png(tmp_path):
    rows = [(0.2 + 0.01 * k, np.exp(-k / 10.0), np.exp(-k / 11.0)) for k in range(50)]
    output = tmp_path / "lock.png"
    plot_lock.plot_step(write_table(tmp_path / "step.csv", rows), output, "test")
    assert output.read_bytes()[:4] == b"\x89PNG"


@pytest.mark.parametrize("header, rows", [
    ("time,transistor,model", [(0.1 * k, 0.0, 0.0) for k in range(20)]),
    ("time_us,transistor_ps,model_ps", [(0.1 * k, float("nan"), 0.0) for k in range(20)]),
    ("time_us,transistor_ps,model_ps", [(0.1 * k, 0.0, 0.0) for k in range(3)]),
    ("time_us,transistor_ps,model_ps", [(1.0 - 0.01 * k, 0.0, 0.0) for k in range(20)]),
])
def test_garbled_table_fails(tmp_path, header, rows):
    with pytest.raises(ValueError):
        plot_lock.read_step_response(write_table(tmp_path / "step.csv", rows, header))


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plot_lock.read_step_response(tmp_path / "none.csv")


def test_running_mean_known_answer():
    assert plot_lock.running_mean([1.0, 3.0, 5.0, 7.0], 2) == pytest.approx([2.0, 4.0, 6.0])
    with pytest.raises(ValueError):
        plot_lock.running_mean([1.0, 2.0], 3)
