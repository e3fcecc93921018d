import pytest

from imphase import spice


def test_header_of_slow_corner(monkeypatch, tmp_path):
    (tmp_path / "asap7").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    text = spice.header("ss", {"wire_scale": 2.0})
    assert "7nm_SS.pm" in text
    assert ".temp 125" in text
    assert ".param vdd=0.665" in text
    assert ".param res_scale=1.2" in text
    assert ".param wire_scale=2.0" in text


def test_header_of_unknown_corner_raises(monkeypatch, tmp_path):
    (tmp_path / "asap7").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError):
        spice.header("nokit")


def test_missing_kit_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError):
        spice.header("tt")


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xfoo",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "ngspice.c: simulation(s) aborted",
    "Error on line 12 : r1 a b",
])
def test_fatal_log_lines_raise(line):
    with pytest.raises(spice.SpiceError):
        spice.check_log("Circuit: x\n" + line + "\nDone\n")


def test_clean_log_passes():
    spice.check_log("Circuit: x\nNo. of Data Rows : 338\nt1 = 1.7e-11\n")


def test_measures_read_values():
    found = spice.measures("tpd                 =  1.678333e-11 targ=  1.5e-10\nloss_db = 6.15\n")
    assert found["tpd"] == pytest.approx(1.678333e-11)
    assert found["loss_db"] == pytest.approx(6.15)


def test_read_table(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(a) v(b)\n 0 0.1 0.2\n 1e-12 0.3 0.4\n")
    table = spice.read_table(path)
    assert list(table["v(b)"]) == [0.2, 0.4]
    assert table["time"][1] == 1e-12


def test_read_table_garbled_or_missing(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.read_table(tmp_path / "none.txt")
    path = tmp_path / "bad.txt"
    path.write_text(" time v(a)\n 0 abc\n")
    with pytest.raises(spice.SpiceError):
        spice.read_table(path)
    path.write_text(" time v(a)\n 0 1 2\n")
    with pytest.raises(spice.SpiceError):
        spice.read_table(path)


def test_read_table_checks_named_columns(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time V(a) v(b)\n 0 0.1 0.2\n 1e-12 0.3 0.4\n")
    table = spice.read_table(path, ["time", "v(a)", "V(B)"])
    assert list(table["v(a)"]) == [0.1, 0.3]
    with pytest.raises(spice.SpiceError, match="lacks v\\(c\\)"):
        spice.read_table(path, ["time", "v(a)", "v(c)"])


def test_read_table_drops_repeated_time_points(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(a)\n 0 0.1\n 1e-12 0.2\n 1e-12 0.3\n 2e-12 0.4\n")
    table = spice.read_table(path)
    assert list(table["time"]) == [0, 1e-12, 2e-12]
    assert list(table["v(a)"]) == [0.1, 0.3, 0.4]
    path.write_text(" time v(a)\n 0 0.1\n 2e-12 0.2\n 1e-12 0.3\n")
    with pytest.raises(spice.SpiceError):
        spice.read_table(path)


def test_header_takes_temp_and_vdd(monkeypatch, tmp_path):
    (tmp_path / "asap7").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    text = spice.header("ss", {"temp": "-40", "vdd": "0.665", "res_scale": "0.8"})
    assert "7nm_SS.pm" in text
    assert ".temp -40.0" in text
    assert ".temp 125" not in text
    assert text.count(".param vdd=") == 1
    assert ".param vdd=0.665" in text
    assert ".param res_scale=0.8" in text
    assert ".param res_scale=1.2" not in text
    assert ".param cap_scale=1.2" in text
    assert ".param temp" not in text


def test_header_keeps_corner_temp_and_vdd(monkeypatch, tmp_path):
    (tmp_path / "asap7").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    text = spice.header("ff", {"cap_scale": "1.2"})
    assert ".temp -40.0" in text
    assert ".param vdd=0.735" in text
    assert ".param cap_scale=1.2" in text


@pytest.mark.parametrize("overrides", [{"temp": "cold"}, {"vdd": ""}])
def test_header_garbled_temp_or_vdd_raises(monkeypatch, tmp_path, overrides):
    (tmp_path / "asap7").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError):
        spice.header("tt", overrides)
