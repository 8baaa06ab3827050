import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import windows_table as wt  # noqa: E402


def write(path, rows):
    path.write_text("# header\n" + "".join(f"{a} {b} {c}\n" for a, b, c in rows))
    return str(path)


def test_known_windows(tmp_path, capsys):
    first = write(tmp_path / "a.txt", [(8.0, 510.0, 100.0), (16.0, 505.0, 0.0)])
    second = write(tmp_path / "b.txt", [(8.0, 520.2, 50.0), (16.0, 510.05, 0.0)])
    assert wt.main([first, second, "--rc-ns", "500"]) == 0
    rows = [line.split("|")[1:-1] for line in capsys.readouterr().out.splitlines()[2:]]
    assert [cell.strip() for cell in rows[0]] == ["8.0", "510.000", "+2.0000", "520.200", "2.0000"]
    assert [cell.strip() for cell in rows[1]] == ["16.0", "505.000", "+1.0000", "510.050", "1.0000"]


def test_longer_second_run_leaves_cells_empty(tmp_path, capsys):
    first = write(tmp_path / "a.txt", [(8.0, 500.0, 0.0)])
    second = write(tmp_path / "b.txt", [(8.0, 505.0, 10.0), (16.0, 505.1, 0.0)])
    assert wt.main([first, second, "--rc-ns", "500"]) == 0
    last = capsys.readouterr().out.splitlines()[-1].split("|")[1:-1]
    assert [cell.strip() for cell in last] == ["", "", "", "505.100", ""]


@pytest.mark.parametrize("text", ["", "# header\n1 2\n", "# header\n1 2 x\n"])
def test_garbled_windows_fail(tmp_path, text):
    (tmp_path / "a.txt").write_text(text)
    second = write(tmp_path / "b.txt", [(8.0, 505.0, 0.0)])
    assert wt.main([str(tmp_path / "a.txt"), second, "--rc-ns", "500"]) == 1


def test_missing_file_and_bad_rc_fail(tmp_path):
    second = write(tmp_path / "b.txt", [(8.0, 505.0, 0.0)])
    assert wt.main([str(tmp_path / "none.txt"), second, "--rc-ns", "500"]) == 1
    assert wt.main([second, second, "--rc-ns", "0"]) == 1
