# ------------------------------------------------------------------
# test_jbmodel.py  The model's equations and the model bench's fits
# ------------------------------------------------------------------
import cmath
import math
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import jbmeas  # noqa: E402
import jbmodel  # noqa: E402

MODEL = (ROOT / "model" / "jb_filter_rnm.sv").read_text()


def declared():
    return set(re.findall(r"parameter real (\w+)", MODEL))


def blocks(**changes):
    """Both modes' block values of an ideal network: R = 3330 Ohm, 2.5 pF a bank, OTAs of 1e9."""
    mode = {"r_in": 3280.0, "r_q": 2354.7, "r_2": 3330.0, "r_3": 3330.0, "c1_fixed": 2.5e-12, "c2_fixed": 2.5e-12,
            "cvg1": 0.0, "cvg2": 0.0, "cin1": 0.0, "cin2": 0.0, "gin1": 0.0, "gin2": 0.0, "swing": 1.5, "k3": 0.0}
    for bank in ("c1", "c2"):
        mode.update({f"{bank}_bit{bit}": 0.1e-12 * 2 ** bit for bit in range(4)})
    for ota in (1, 2):
        mode.update({f"a{ota}_gain": 1e9, f"a{ota}_fn": 1e15, f"a{ota}_zeta": 1.0})
    mode.update(changes)
    return {"wide": dict(mode), "narrow": dict(mode)}


def icarus(folder, overrides, mode, code, kind="impulse", samples=20000, amplitude=1e-3):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    (folder / "jb_filter_params.svh").write_text(overrides)
    command = jbmodel.build(folder, "icarus")
    return jbmodel.record(folder, command, "icarus", mode, code, kind)


# parameters

def test_parameters_name_every_parameter_of_the_model():
    written = set(re.findall(r"\.(\w+)\(", jbmodel.parameters(blocks(), 1.8)))
    assert written == declared() - {"SAMPLE_HZ"}


def test_second_order_fit_recovers_the_roll_off():
    for fn, zeta in ((20e6, 2.5), (50e6, 0.7)):
        frequency = 20e6
        gain = 300 / (1 + 2j * zeta * frequency / fn - (frequency / fn) ** 2)
        assert jbmodel.second_order(300, gain, frequency) == pytest.approx((fn, zeta), rel=1e-9)


def test_second_order_fit_rejects_a_rising_gain():
    with pytest.raises(jbmeas.MeasureError, match="fits no second-order"):
        jbmodel.second_order(300, 400 + 0j, 20e6)
    with pytest.raises(jbmeas.MeasureError, match="fits no second-order"):
        jbmodel.second_order(300, 100 + 50j, 20e6)


def test_a_missing_simulator_fails():
    with pytest.raises(jbmeas.MeasureError, match="not installed"):
        jbmodel.tool("nosuchsimulator")


# the model in Icarus

def test_ideal_model_is_the_tow_thomas_biquad(tmp_path):
    """With ideal OTAs, f0 = 1/(2 pi sqrt(R2 R3 C1 C2)), Q = R_Q sqrt(C1/(R2 R3 C2)) and the gain is
    R3/(R_IN + 50); the impulse response's cutoff is then the Butterworth's f0."""
    impulse, design = icarus(tmp_path, jbmodel.parameters(blocks(), 1.8), 1, 5)
    capacitance = 2.5e-12 + 0.1e-12 + 0.4e-12
    f0 = 1 / (2 * math.pi * 3330 * capacitance)
    assert design["model_f0_hz"] == pytest.approx(f0, rel=1e-6)
    assert design["model_q"] == pytest.approx(2354.7 / 3330, rel=1e-6)
    assert design["model_gain"] == pytest.approx(3330 / 3330, rel=1e-6)
    frequency = np.geomspace(1e5, 2e8, 400)
    response = jbmeas.sampled_response(impulse, jbmodel.SAMPLE_HZ, frequency)
    assert jbmeas.cutoff(frequency, response) == pytest.approx(f0, rel=2e-3)


def test_finite_gain_and_node_capacitance_move_the_cutoff_as_the_network_does(tmp_path):
    """The model's cutoff against the network's own response with the same OTAs, by nodal analysis."""
    values = blocks(a1_gain=300.0, a1_fn=18e6, a1_zeta=2.4, a2_gain=420.0, a2_fn=14e6, a2_zeta=2.6,
                    cvg1=1.0e-12, cvg2=1.0e-12, cin1=0.45e-12, cin2=0.45e-12, gin1=2e-5, gin2=2e-5)
    impulse, _ = icarus(tmp_path, jbmodel.parameters(values, 1.8), 1, 5)
    frequency = np.geomspace(1e5, 2e8, 400)
    model = jbmeas.cutoff(frequency, jbmeas.sampled_response(impulse, jbmodel.SAMPLE_HZ, frequency))
    v = values["wide"]
    c = 2.5e-12 + 0.1e-12 + 0.4e-12
    g_in, g_q, g_2, g_3 = 1 / (50 + v["r_in"]), 1 / v["r_q"], 1 / v["r_2"], 1 / v["r_3"]

    def inverse(ota, f):
        return (1 + 2j * v[f"a{ota}_zeta"] * f / v[f"a{ota}_fn"] - (f / v[f"a{ota}_fn"]) ** 2) / v[f"a{ota}_gain"]

    # the OTA input conductance is taken at 20 MHz by the bench; here it is the same at every f
    s = 2j * np.pi * frequency
    y1 = g_q + s * c + (g_in + g_3 + g_q + 2e-5 + s * (c + 1.45e-12)) * inverse(1, frequency)
    y2 = s * c + (g_2 + 2e-5 + s * (c + 1.45e-12)) * inverse(2, frequency)
    network = jbmeas.cutoff(frequency, g_in * g_2 / (y1 * y2 + g_2 * g_3))
    ideal = 1 / (2 * math.pi * 3330 * c)
    assert abs(network / ideal - 1) > 0.01
    assert model == pytest.approx(network, rel=3e-3)


def test_two_tone_record_of_the_cubic_output(tmp_path):
    """k3 = -0.1 /V^2 at 0.2 V a tone: each product 3/4 k A^3 against A, -38.5 dBc."""
    overrides = jbmodel.parameters(blocks(k3=-0.1), 1.8)
    (tmp_path / "jb_filter_params.svh").write_text(overrides)
    command = jbmodel.build(tmp_path, "icarus")
    record = command + ["+mode=1", "+trim=5", "+record=twotone", "+out=record.txt", "+amplitude=0.2",
                        "+samples=100000", "+f1=1e6", "+f2=1.1e6", "+start=1e-5"]
    subprocess.run(record, cwd=tmp_path, check=True, capture_output=True)
    tones, products, _ = jbmeas.two_tone(np.loadtxt(tmp_path / "record.txt"), jbmodel.SAMPLE_HZ, 1e6, 1.1e6)
    assert jbmeas.db(products.max() / tones.min()) == pytest.approx(20 * math.log10(0.75 * 0.1 * 0.04), abs=0.3)


def test_unknown_trim_holds_the_output_at_vcm(tmp_path):
    (tmp_path / "jb_filter_params.svh").write_text(jbmodel.parameters(blocks(), 1.8))
    (tmp_path / "unknown_tb.sv").write_text("""
`timescale 1ps / 1fs
module unknown_tb;
  real outp, outn;
  logic [3:0] trim;
  jb_filter_rnm #(
`include "jb_filter_params.svh"
  ) dut (.inp(1.0), .inn(0.8), .mode(1'b1), .trim(trim), .outp(outp), .outn(outn));
  initial begin
    trim = 4'bx01x;
    #100000 $display("held %0.6f %0.6f", outp, outn);
    trim = 4'd5;
    #100000 $display("running %0.6f", outp - outn);
    $finish;
  end
endmodule
""")
    subprocess.run(["iverilog", "-g2012", "-I", ".", "-o", "u.vvp", str(ROOT / "model" / "jb_filter_rnm.sv"), "unknown_tb.sv"],
                   cwd=tmp_path, check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", "u.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True).stdout
    assert "held 0.900000 0.900000" in out
    assert float(re.search(r"running (\S+)", out)[1]) == pytest.approx(0.2, rel=1e-2)


# the table

def test_table_reads_each_corner(tmp_path):
    lines = {"code_wide": 6, "transistor_fc_wide_mhz": 20.1, "code_narrow": 5, "transistor_fc_narrow_mhz": 10.2}
    for simulator in jbmodel.SIMULATORS:
        for mode, fc, error in (("wide", 20.0, -0.5), ("narrow", 10.3, 1.0)):
            lines.update({f"{simulator}_fc_{mode}_mhz": fc, f"{simulator}_{mode}_fc_err_pct": error, f"{simulator}_{mode}_im3_dbc": -90})
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in lines.items()))
    text = jbmodel.table(tmp_path)
    assert "| tt | wide | 6 | 20.1000 | 20.0000 | -0.50 |" in text
    assert "| tt | narrow | 5 | 10.2000 | 10.3000 | +1.00 |" in text
    (tmp_path / "tt" / "command.log").write_text("code_wide = 6\n")
    with pytest.raises(jbmeas.MeasureError):
        jbmodel.table(tmp_path)
