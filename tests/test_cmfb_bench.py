import pytest

from vgameas import cmfb_bench


def test_value_reads_echo_and_meas_lines():
    log = "h1 = 0.6595\npm1                 =  5.837000e+01 from=  2.800000e-05 to=  3.000000e-05\n"
    assert cmfb_bench.value(log, "h1") == pytest.approx(0.6595)
    assert cmfb_bench.value(log, "pm1") == pytest.approx(58.37)


def test_value_fails_on_missing_or_garbled_lines():
    with pytest.raises(cmfb_bench.RunError):
        cmfb_bench.value("h2 = 0.5\n", "h1")
    with pytest.raises(cmfb_bench.RunError):
        cmfb_bench.value("h1 = \n", "h1")
    with pytest.raises(cmfb_bench.RunError):
        cmfb_bench.value("h1 = nonsense\n", "h1")


def test_fixture_swaps_the_top_cell():
    text = cmfb_bench.fixture("vga_open", " hinj")
    assert "vga.spice" not in text
    assert any(line.startswith("xdut ") and line.endswith(" hinj vga_open") for line in text.splitlines())


def project_with(tmp_path, monkeypatch, path, text):
    (tmp_path / path).parent.mkdir(parents=True)
    (tmp_path / path).write_text(text)
    monkeypatch.setattr(cmfb_bench, "ROOT", tmp_path)


def test_fixture_fails_without_its_instance(tmp_path, monkeypatch):
    project_with(tmp_path, monkeypatch, "benches/fixture.sp", ".include ../circuits/vga.spice\nvdd vdd 0 1.8\n")
    with pytest.raises(cmfb_bench.RunError):
        cmfb_bench.fixture("vga_open")


def test_broken_top_breaks_only_the_stage_asked_for():
    top = cmfb_bench.broken_top("2")
    lines = top.splitlines()
    original = (cmfb_bench.ROOT / "circuits" / "vga.spice").read_text().splitlines()
    assert lines[0] == original[0].replace(".subckt vga ", ".subckt vga_broken ")
    assert any(line.startswith("xs2 ") and line.endswith(" vga_stage2_break") for line in lines)
    assert any(line.startswith("xs1 ") and line.endswith(" vga_stage") for line in lines)


def test_broken_top_fails_without_the_instance(tmp_path, monkeypatch):
    project_with(tmp_path, monkeypatch, "circuits/vga.spice", ".subckt vga a b\nxs9 a b vga_stage\n.ends\n")
    with pytest.raises(cmfb_bench.RunError):
        cmfb_bench.broken_top("1")
