# ------------------------------------------------------------------------------
# test_demo.py    densities and plot of the hand-over run
# ------------------------------------------------------------------------------

import numpy as np

from jerkfree import demo


def test_densities_before_and_after(tmp_path, capsys):
    cycles = 8 + 32 + 64 + 512
    bits = np.zeros(cycles, dtype=int)
    bits[32:40:2] = 1
    bits[104:104 + 192] = 1
    path = tmp_path / "handover.txt"
    np.savetxt(path, np.column_stack([np.arange(cycles), bits, np.zeros(cycles)]), header="cycle d x1_v")
    assert demo.main([str(path), str(tmp_path / "out.png")]) == 0
    printed = capsys.readouterr().out
    assert "0.5000 (inputs shorted" in printed and "0.3750 (-1/4" in printed
    assert (tmp_path / "out.png").stat().st_size > 1000


def test_short_sequence_windows(tmp_path, capsys):
    # 8 cycles of RSTI, steps of 2, release at 24, window from 32 for 64 cycles
    bits = np.zeros(96, dtype=int)
    bits[20:24] = [1, 0, 1, 1]
    bits[32:32 + 16] = 1
    path = tmp_path / "short.txt"
    np.savetxt(path, np.column_stack([np.arange(96), bits, np.zeros(96)]))
    arguments = [str(path), str(tmp_path / "short.png"), "--reset", "8", "--step", "2", "--settle", "8", "--measured", "64"]
    assert demo.main(arguments) == 0
    printed = capsys.readouterr().out
    assert "last 4 cycles:  0.7500" in printed and "64 cycles:  0.2500" in printed


def test_short_run_fails(tmp_path):
    path = tmp_path / "handover.txt"
    np.savetxt(path, np.zeros((10, 3)))
    assert demo.main([str(path), str(tmp_path / "out.png")]) == 1


def test_missing_file_fails(tmp_path):
    assert demo.main([str(tmp_path / "none.txt"), str(tmp_path / "out.png")]) == 1
