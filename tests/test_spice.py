import pytest

from wrasa import spice


def test_batch_run_of_a_broken_deck_fails_and_keeps_its_log(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run_batch("broken deck\nxone a b missing_cell\n.end\n", tmp_path, "broken")
    assert (tmp_path / "broken.log").read_text()


def test_batch_run_of_a_good_deck_returns_its_log(tmp_path):
    log = spice.run_batch("divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.op\n.control\nrun\nprint v(b)\n.endc\n.end\n",
                          tmp_path, "divider")
    assert "v(b) = 5.000000e-01" in log


def test_fatal_lines_are_told_from_warnings():
    assert spice.fatal_lines("Warning: Dynamic gmin stepping failed\nError: unknown subckt x1\n") == ["Error: unknown subckt x1"]
    assert spice.fatal_lines("lsb_ps = 40\n") == []
