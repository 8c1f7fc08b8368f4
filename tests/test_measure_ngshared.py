# ==============================================================================
# test_measure_ngshared.py  Tests of the shared-library driver
# ==============================================================================

import pytest

from cachet_measure import MeasureError
from cachet_measure.ngshared import Ngspice

DIVIDER = """divider
V1 a 0 1
R1 a b 1k
R2 b 0 3k
.end
"""

# one instance per process, as the library keeps global state
NG = Ngspice()


def load(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER)
    NG.command(f"source {deck}")


def test_operating_point_and_alter(tmp_path):
    load(tmp_path)
    NG.command("op")
    assert NG.value("v(b)") == pytest.approx(0.75, rel=1e-9)
    NG.command("alter v1 dc=2")
    NG.command("op")
    assert NG.value("v(b)") == pytest.approx(1.5, rel=1e-9)


def test_transient_vector(tmp_path):
    load(tmp_path)
    NG.command("tran 1n 10n")
    time = NG.vector("time")
    assert time[0] == 0.0 and time[-1] == pytest.approx(10e-9)
    assert NG.vector("v(b)") == pytest.approx(0.75)


def test_init_file_commands_run(tmp_path):
    init = tmp_path / ".spiceinit"
    init.write_text("* options\nset num_threads=1\n")
    NG.run_init(str(init))
    load(tmp_path)
    NG.command("op")
    assert NG.value("v(b)") == pytest.approx(0.75)


@pytest.mark.parametrize("command", ["alter vnone dc=2", "source /nonexistent/deck.sp"])
def test_failing_command_raises(tmp_path, command):
    load(tmp_path)
    with pytest.raises(MeasureError):
        NG.command(command)


def test_missing_vector_and_init_file(tmp_path):
    load(tmp_path)
    NG.command("op")
    with pytest.raises(MeasureError):
        NG.vector("v(nowhere)")
    with pytest.raises(MeasureError):
        NG.run_init(str(tmp_path / "missing"))
