import importlib.util
import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import plate_correction as pc  # noqa: E402

spec = importlib.util.spec_from_file_location("bridge_ceff_physical",
                                              os.path.join(HERE, "..", "benches", "bridge_ceff_physical.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

# unequal terms, so that a swap or a dropped term shows
PROBE = """* cmim_probe, extracted by Magic
.subckt cmim_probe PLUS MINUS
X0 PLUS MINUS cap_cmim l=18.26u w=18.26u
Cw0 MINUS PLUS 1.2e-15
Cw1 MINUS untied_substrate 4.8e-15
Cw2 PLUS untied_substrate 2.5e-15
Rfloat0 untied_substrate 0 1e15
.ends cmim_probe
"""

BRIDGE = """.subckt bias AVDD AVSS
C9 ct AVSS 9f
.ends
* bridge, extracted by Magic
.subckt bridge AVDD AVSS VA PH1
X0 AVSS PH1 ct AVSS sg13_hv_nmos w=0.3u l=0.45u
X25 ct AVSS cap_cmim l=18.26u w=18.26u
Cw9 AVDD ct 4.5e-16
Cw25 AVSS ct 5.7e-15
Cw84 VA ct 2.4e-16
Cw30 AVSS VA 3e-15
.ends
"""


def line(text, name):
    (found,) = [entry for entry in text.splitlines() if entry.split() and entry.split()[0] == name]
    return found


def farads(text, name):
    return pc.spice_number(line(text, name).split()[3])


def test_probe_terms_read_both_plates():
    terms = pc.probe_terms(PROBE)
    assert terms["substrate"] == pytest.approx(2.5e-15)
    assert terms["plate"] == pytest.approx(1.2e-15)
    assert terms["size"] == pytest.approx((18.26e-6, 18.26e-6))


def test_both_terms_come_off_top_plate_to_avss_only():
    text, figures = pc.correct(BRIDGE, pc.probe_terms(PROBE))
    assert farads(text, "Cw25") == pytest.approx(2.0e-15, rel=1e-6)
    assert farads(text, "Cw9") == pytest.approx(4.5e-16)
    assert farads(text, "Cw84") == pytest.approx(2.4e-16)
    assert farads(text, "Cw30") == pytest.approx(3e-15)
    assert farads(text, "C9") == pytest.approx(9e-15)
    assert figures["top_to_avss_extracted_ff"] == pytest.approx(5.7)
    assert figures["top_to_avss_corrected_ff"] == pytest.approx(2.0)
    assert figures["plate_substrate_ff"] == pytest.approx(2.5)
    assert figures["plate_fringe_ff"] == pytest.approx(1.2)


def test_terms_land_on_their_own_nets_when_substrate_differs():
    bridge = BRIDGE.replace("Cw9 AVDD ct", "Cw9 SUB ct").replace("4.5e-16", "3e-15")
    text, _ = pc.correct(bridge, pc.probe_terms(PROBE), substrate="SUB")
    assert farads(text, "Cw25") == pytest.approx(4.5e-15)
    assert farads(text, "Cw9") == pytest.approx(0.5e-15)


def test_parallel_capacitors_and_continuations_and_suffixes():
    bridge = BRIDGE.replace("Cw25 AVSS ct 5.7e-15", "Cw25 AVSS\n+ ct 3.7f\nCw26 ct AVSS 2fF")
    text, _ = pc.correct(bridge, pc.probe_terms(PROBE))
    assert farads(text, "Cw25") == pytest.approx(2.0e-15)
    assert "Cw26" not in [entry.split()[0] for entry in text.splitlines() if entry.strip()]
    assert "+ ct" not in text


def test_correction_larger_than_the_capacitance_fails():
    bridge = BRIDGE.replace("5.7e-15", "3.6e-15")
    with pytest.raises(pc.CorrectionError, match="larger"):
        pc.correct(bridge, pc.probe_terms(PROBE))


def test_probe_of_another_size_fails():
    probe = PROBE.replace("w=18.26u", "w=9.13u")
    with pytest.raises(pc.CorrectionError, match="differ"):
        pc.correct(BRIDGE, pc.probe_terms(probe))


@pytest.mark.parametrize("probe, message", [
    ("", "found 0 times"),
    (PROBE.replace("Cw2 PLUS untied_substrate 2.5e-15\n", ""), "0 other nets"),
    (PROBE.replace("Cw0 MINUS PLUS 1.2e-15\n", ""), "bottom plate"),
    (PROBE.replace("2.5e-15", "2.5.e-15x"), "not a number"),
    (PROBE.replace("Cw1 MINUS untied_substrate", "Cw1 PLUS label"), "2 other nets"),
    (PROBE.replace(" cap_cmim", " cap_rfcmim"), "0 cap_cmim"),
    (PROBE.replace(".ends cmim_probe\n", ""), "no .ends"),
])
def test_garbled_probe_fails(probe, message):
    with pytest.raises(pc.CorrectionError, match=message):
        pc.probe_terms(probe)


@pytest.mark.parametrize("bridge, message", [
    (BRIDGE.replace(".subckt bridge", ".subckt other"), "found 0 times"),
    (BRIDGE.replace("X25 ct AVSS cap_cmim", "X25 ct AVSS cap_rfcmim"), "0 cap_cmim"),
    (BRIDGE.replace("Cw25 AVSS ct 5.7e-15\n", ""), "no capacitor"),
    (BRIDGE.replace("5.7e-15", "{cct}"), "not a number"),
    (BRIDGE.replace("l=18.26u w", "w"), "no l"),
])
def test_garbled_bridge_fails(bridge, message):
    with pytest.raises(pc.CorrectionError, match=message):
        pc.correct(bridge, pc.probe_terms(PROBE))


def test_missing_files_fail(tmp_path):
    probe = tmp_path / "probe.spice"
    probe.write_text(PROBE)
    assert pc.main([str(tmp_path / "none.spice"), str(probe), str(tmp_path / "out.spice")]) == 1
    assert pc.main([str(probe), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_the_corrected_copy(tmp_path, capsys):
    (tmp_path / "probe.spice").write_text(PROBE)
    (tmp_path / "bridge.spice").write_text(BRIDGE)
    assert pc.main([str(tmp_path / name) for name in ("bridge.spice", "probe.spice", "out.spice")]) == 0
    assert farads((tmp_path / "out.spice").read_text(), "Cw25") == pytest.approx(2.0e-15)
    assert "top_to_avss_corrected_ff = 2\n" in capsys.readouterr().out


# BENCH

LOG = """vdrop               =  1.661740e+00 from=  8.000000e-05 to=  1.398787e-04
vaavg               =  1.638065e+00 from=  8.000000e-05 to=  1.398787e-04
vbavg               =  1.649385e+00 from=  8.000000e-05 to=  1.398787e-04
rc_ns = 503.18
c_ff = 503.063
ceff_ff = 506.635
ceff_error_pct = 0.71
va_minus_vb_mv = -11.32
cf_min_pf = 34.7587
"""


def test_bench_reads_every_figure():
    figures = bench.read_figures(LOG)
    assert figures == {"rc_ns": 503.18, "c_ff": 503.063, "ceff_ff": 506.635, "ceff_error_pct": 0.71,
                       "va_minus_vb_mv": -11.32}


@pytest.mark.parametrize("log", [
    LOG.replace("vaavg  ", "vxavg  "),
    LOG.replace("ceff_error_pct = 0.71", "ceff_error_pct = $&ceff_error_pct"),
    LOG.replace("ceff_error_pct = 0.71", "ceff_error_pct = nan"),
    LOG + "ceff_error_pct = 0.72\n",
    LOG + "Error: measure  vdrop  (AVG) : out of interval\n",
    "",
])
def test_bench_fails_on_a_missing_or_garbled_log(log):
    with pytest.raises(bench.BenchError):
        bench.read_figures(log)


def test_bench_deck_keeps_the_body_and_includes_the_netlist():
    deck = bench.compose("title\n.param a=1\n.end\n", "/h.spice", "/n.spice")
    assert deck.splitlines()[1:] == [".include /h.spice", ".include /n.spice", ".param a=1", ".end"]
    with pytest.raises(bench.BenchError):
        bench.compose("title\n.param a=1\n", "/h.spice", "/n.spice")
