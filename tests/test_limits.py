# Limits reader

import pytest

from characterize import limits


def write(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return str(path)


ROWS = """
[[spec]]
name = "swing_min_a"
figure = "swing_a.swing_min"
min = 258
[[spec]]
name = "swing_max_a"
figure = "swing_a.swing_max"
max = 350
[[spec]]
name = "swing_150c_a"
figure = "swing_a.swing_min"
min = 200
stretch = true
[[spec]]
name = "vce_a"
figure = "limits_a.hbt_vce_max"
max = 1.4
"""


def test_project_file_reads():
    assert limits.band() == (0.258, 0.350)
    assert limits.devices() == {"vce": 1.4, "vbc": 0.4, "ic": 3.0, "nmos": 1.65}
    assert limits.bound("disabled_current") == 1.0


def test_stretch_rows_left_out(tmp_path):
    assert limits.bound("swing_min", write(tmp_path, ROWS)) == 258


def test_disagreeing_rows_fail(tmp_path):
    path = write(tmp_path, ROWS + '[[spec]]\nname = "b"\nfigure = "swing_b.swing_min"\nmin = 259\n')
    with pytest.raises(limits.LimitsError, match="disagree"):
        limits.bound("swing_min", path)


def test_missing_and_garbled(tmp_path):
    with pytest.raises(limits.LimitsError, match="no limits file"):
        limits.band(str(tmp_path / "none.toml"))
    with pytest.raises(limits.LimitsError):
        limits.band(write(tmp_path, "[[spec]\nname ="))
    with pytest.raises(limits.LimitsError, match="no binding row"):
        limits.bound("hbt_vbc_max", write(tmp_path, ROWS))
    with pytest.raises(limits.LimitsError, match="no finite"):
        limits.bound("hbt_vce_max", write(tmp_path, ROWS.replace("max = 1.4", 'max = "1.4"')))
    with pytest.raises(limits.LimitsError, match="not a figure kind"):
        limits.bound("gain")


def test_empty_band_fails(tmp_path):
    with pytest.raises(limits.LimitsError, match="empty"):
        limits.band(write(tmp_path, ROWS.replace("max = 350", "max = 250")))
