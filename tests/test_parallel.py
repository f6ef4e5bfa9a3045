import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))
import parallel  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def params(fields):
    return {k: v for k, _, v in (f.partition("=") for f in fields[6:])}


def test_fingers_join_with_the_first_orientation():
    merged = devices(parallel.merge((CASES / "fingers.spice").read_text()))
    joined = params(merged["X0"])
    assert merged["X0"][1:6] == ["feed", "vbp", "avdd", "avdd", "sg13_lv_pmos"]
    assert joined["ng"] == "3"
    assert float(joined["w"]) == pytest.approx(3e-6)
    assert joined["l"] == "2u"
    # X1 has drain and source swapped, so its as counts as drain area
    assert float(joined["ad"]) == pytest.approx(0.19e-12 + 0.25e-12 + 0.19e-12)
    assert float(joined["as"]) == pytest.approx(0.34e-12 + 0.19e-12 + 0.1e-12)
    assert float(joined["pd"]) == pytest.approx(1.38e-6 + 1.5e-6 + 1.38e-6)
    assert float(joined["ps"]) == pytest.approx(2.68e-6 + 1.38e-6 + 1e-6)
    assert "X1" not in merged and "X2" not in merged


def test_other_gate_length_or_width_stays_apart():
    merged = devices(parallel.merge((CASES / "fingers.spice").read_text()))
    for name in ("X3", "X4", "X5", "X6"):
        assert params(merged[name])["ng"] == "1"
    assert float(params(merged["X5"])["w"]) == pytest.approx(2e-6)


def test_other_lines_pass_unchanged():
    text = (CASES / "fingers.spice").read_text()
    merged = parallel.merge(text)
    for line in ("X7 feed avss cap_cmim l=2.3u w=2.3u", "Cw0 feed first 1.5e-16", ".ends fingers"):
        assert line in merged.splitlines()


@pytest.mark.parametrize("line", [
    "X0 feed vbp avdd avdd sg13_lv_pmos ad=0.19p l=2u",
    "X0 feed vbp avdd avdd sg13_lv_pmos w=1u l=2u ad",
    "X0 feed vbp avdd avdd sg13_lv_pmos w=1u l=2x",
    "X0 feed vbp avdd avdd sg13_lv_pmos w=1u l=2u ng=2",
])
def test_garbled_or_merged_lines_fail(line):
    with pytest.raises(ValueError):
        parallel.merge(f".subckt a feed vbp avdd\n{line}\n.ends a\n")


def test_missing_or_empty_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        parallel.main(str(tmp_path / "missing.spice"), str(tmp_path / "out.spice"))
    (tmp_path / "empty.spice").write_text("")
    with pytest.raises(SystemExit):
        parallel.main(str(tmp_path / "empty.spice"), str(tmp_path / "out.spice"))
