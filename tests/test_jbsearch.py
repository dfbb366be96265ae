# ------------------------------------------------------------------
# test_jbsearch.py  Known answers for the command benches' helpers
# ------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import jbmeas  # noqa: E402
import jbsearch  # noqa: E402

NETLIST = """
.subckt jb_ota inp inn oxp oxn cmc ib1 ib2 ib3 vdd vss
XM1A x1a inp t1 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=64 nf=8
XMUPA oxp d2a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=48
+ nf=12
XRW t3 nw vss sky130_fd_pr__res_high_po_0p35 L=64 mult=1
CWP oxp vss 30f m=1
.ends
.subckt jb_cmfb senp senn vcm cmc ibc vdd vss
XME1 e1 sm te vss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2
.ends
"""

OTACM = """
.subckt jb_otacm inp inn oxp oxn senp senn vcm ib1 ib2 ib3 ibc vdd vss
XOTA  inp inn oxp oxn cmc ib1 ib2 ib3 vdd vss  jb_ota
XCMFB senp senn vcm cmc ibc vdd vss            jb_cmfb
.ends jb_otacm
"""


def test_ota_devices_walk_the_hierarchy(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "otacm.spice").write_text(OTACM)
    devices = jbmeas.ota_devices([tmp_path / "cells.spice", tmp_path / "otacm.spice"], ("xdut.xcore.xota1", "xdut.xcore.xota2"))
    assert devices == [
        "m.xdut.xcore.xota1.xota.xm1a.msky130_fd_pr__nfet_01v8_lvt",
        "m.xdut.xcore.xota1.xota.xmupa.msky130_fd_pr__pfet_01v8_lvt",
        "m.xdut.xcore.xota1.xcmfb.xme1.msky130_fd_pr__nfet_01v8_lvt",
        "m.xdut.xcore.xota2.xota.xm1a.msky130_fd_pr__nfet_01v8_lvt",
        "m.xdut.xcore.xota2.xota.xmupa.msky130_fd_pr__pfet_01v8_lvt",
        "m.xdut.xcore.xota2.xcmfb.xme1.msky130_fd_pr__nfet_01v8_lvt",
    ]


FLAT = """
.subckt jb_otacm inp inn oxp oxn senp senn vcm ib1 ib2 ib3 ibc vdd vss
X0 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=0.5
X1 xota_x1a inp xota_t1 vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=0.5
X2 senn xcmfb_sm sky130_fd_pr__cap_mim_m3_1 l=5 w=5
.ends
"""


def test_ota_devices_of_a_flat_extracted_block_leave_the_dummies_out(tmp_path):
    (tmp_path / "extracted.spice").write_text(FLAT)
    paths = [tmp_path / "extracted.spice"]
    assert jbmeas.ota_devices(paths, ("xcore.xota1",)) == ["m.xcore.xota1.x1.msky130_fd_pr__nfet_01v8_lvt"]
    assert jbmeas.ota_devices(paths, ("xcore.xota1",), dummies=True) == ["m.xcore.xota1.x0.msky130_fd_pr__nfet_01v8_lvt"]


def test_ota_devices_fail_without_the_block(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    with pytest.raises(jbmeas.MeasureError, match="no .subckt jb_otacm"):
        jbmeas.ota_devices([tmp_path / "cells.spice"], ("x1",))
    with pytest.raises(jbmeas.MeasureError, match="missing"):
        jbmeas.ota_devices([tmp_path / "none.spice"], ("x1",))


def test_ota_node_in_the_hierarchy_and_in_the_flat_extracted_block(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "otacm.spice").write_text(OTACM)
    (tmp_path / "extracted.spice").write_text(FLAT)
    schematic = [tmp_path / "cells.spice", tmp_path / "otacm.spice"]
    assert jbmeas.ota_node(schematic, "xcore.xota1", "xota.t3") == "xcore.xota1.xota.t3"
    assert jbmeas.ota_node([tmp_path / "extracted.spice"], "xcore.xota1", "xota.t1") == "xcore.xota1.xota_t1"
    with pytest.raises(jbmeas.MeasureError, match="no net xota.t9"):
        jbmeas.ota_node(schematic, "xcore.xota1", "xota.t9")


@pytest.mark.parametrize("first, second", [(0.12, 0.05), (0.05, 0.12)])
def test_swing_headroom_takes_the_least_in_both_orders(first, second):
    log = f"headroom_0 = {first}\nheadroom_1 = {second}\n"
    worst, device = jbmeas.swing_headroom(log, ["a", "b"])
    assert worst == pytest.approx(0.05)
    assert device == ("b" if second < first else "a")


def test_swing_headroom_fails_on_a_missing_or_garbled_value():
    with pytest.raises(jbmeas.MeasureError, match="1 of 2"):
        jbmeas.swing_headroom("headroom_0 = 0.1\n", ["a", "b"])
    with pytest.raises(jbmeas.MeasureError, match="unreadable"):
        jbmeas.swing_headroom("headroom_0 = 0.1\nheadroom_1 = x\n", ["a", "b"])
    with pytest.raises(jbmeas.MeasureError, match="not finite"):
        jbmeas.swing_headroom("headroom_0 = 0.1\nheadroom_1 = nan\n", ["a", "b"])


def test_switch_resistances_count_by_mode():
    wide = "".join(f"ron_xc1ap_bit{bit}_ohm = {100 + bit}\nron_xc2ap_bit{bit}_ohm = 1{bit}0\n" for bit in range(4))
    assert len(jbsearch.switch_resistances(wide, 1)) == 8
    with pytest.raises(jbmeas.MeasureError, match="8 of 10"):
        jbsearch.switch_resistances(wide, 0)
    narrow = wide + "ron_xs1p_ohm = 50\nron_xs2p_ohm = 51\n"
    assert jbsearch.switch_resistances(narrow, 0)[-1] == ("ron_xs2p_ohm", 51.0)


def test_deck_sets_parameters_after_its_own(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    text = jbsearch.deck("noise", wide=0, trim=11)
    lines = text.splitlines()
    assert lines[0].startswith("* jacbiquad noise")
    assert lines[1:3] == [f'.include "{tmp_path / "header.spice"}"', f'.include "{tmp_path / "cells.spice"}"']
    assert f'.include "{ROOT / "cells" / "jb_filter.spice"}"' in lines
    assert lines.index(".param wide=0") > lines.index(".param wide=1 trim=8 tramp=1u")
    assert lines.index(".param trim=11") < lines.index(".control")


def test_outside_signoff_the_benches_refuse_to_run(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert jbsearch.main(["jbsearch.py", "trim"]) == 1


def test_a_trim_code_out_of_range_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_TRIM", "16")
    monkeypatch.setattr(jbsearch, "search", lambda folder, wide: ({code: 20e6 for code in range(16)}, {}, ""))
    with pytest.raises(jbmeas.MeasureError, match="no code"):
        jbsearch.chosen_code(tmp_path, 1)


FALLBACK = "Note: Transient op started\nNote: Transient op finished successfully\n"


def power_up_runner(decks, deck, swings):
    """A stand-in for jbsearch.run: every op attempt of the deck ends in ngspice's transient
    fallback, the power-up writes its end state and prints the swings given, and each deck's text
    is kept in decks."""
    def fake_run(folder, name, text):
        decks[name] = text
        if name in (f"{deck}-op", f"{deck}-op-shunt", f"{deck}-op-steps"):
            return FALLBACK
        if name == f"{deck}-power-up":
            (folder / f"{deck}-op.ic").write_text(".ic v(out) = 0.81\n")
            return "".join(f"power_up_swing{index} = {swing}\n" for index, swing in enumerate(swings))
        return "done\n"
    return fake_run


def test_a_failed_first_op_powers_up_with_powerup_set_and_starts_from_its_end(monkeypatch, tmp_path):
    decks = {}
    monkeypatch.setattr(jbsearch, "run", power_up_runner(decks, "ota", ("2e-06", "4e-07")))
    text = "* deck\n.param powerup=0\nL1 a b {powerup ? 1n : 1e9}\nX1 outp outn o1p o1n f\n.control\nop\n.endc\n.end\n"
    jbsearch.simulate(tmp_path, "ota", text)
    assert list(decks) == ["ota-op", "ota-op-shunt", "ota-power-up", "ota"]
    assert ".param powerup=0" in decks["ota-op"]
    assert ".option rshunt=1e10\n.control\nop\n" in decks["ota-op-shunt"]
    assert ".param powerup=1\n.param settled=0\n.control" in decks["ota-power-up"]
    assert ("tran 20n 4u uic\nlet power_up_out0 = v(outp) - v(outn)\n"
            "meas tran power_up_swing0 pp power_up_out0 from=3u to=4u\n") in decks["ota-power-up"]
    assert "meas tran power_up_swing1 pp power_up_out1 from=3u to=4u\n" in decks["ota-power-up"]
    assert ".param powerup=0" in decks["ota"] and ".include ota-op.nodeset" in decks["ota"]
    assert (tmp_path / "ota-op.nodeset").read_text() == ".nodeset v(out) = 0.81\n"


@pytest.mark.parametrize("found", ["ota-op-shunt", "ota-op-steps"])
def test_an_op_found_by_a_shunt_or_at_last_by_source_steps(monkeypatch, tmp_path, found):
    """A shunt's op needs no power-up; source steps come last, after a power-up that gave nothing."""
    decks = {}

    def fake_run(folder, name, text):
        decks[name] = text
        if name == found:
            (folder / "ota-op.ic").write_text(".ic v(out) = 0.8\n")
            return "op done\n"
        if name == "ota-power-up":
            (folder / "ota-op.ic").write_text(".ic v(out) = 0.8\n")
            return "power_up_swing0 = 0.4\npower_up_swing1 = 0.3\n"
        if name.startswith("ota-op"):
            return FALLBACK
        return "op done\n"

    monkeypatch.setattr(jbsearch, "run", fake_run)
    text = "* deck\nX1 outp outn o1p o1n f\n.control\nop\n.endc\n.end\n"
    jbsearch.simulate(tmp_path, "ota", text)
    expected = {"ota-op-shunt": ["ota-op", "ota-op-shunt", "ota"],
                "ota-op-steps": ["ota-op", "ota-op-shunt", "ota-power-up", "ota-op-steps", "ota"]}
    assert list(decks) == expected[found]
    assert "srcsteps" not in decks["ota"] and "rshunt" not in decks["ota"] and ".include ota-op.nodeset" in decks["ota"]


def test_a_transient_deck_starts_from_the_operating_point_only_when_asked(monkeypatch, tmp_path):
    decks = {}

    def fake_run(folder, name, text):
        decks[name] = text
        if name == "hd3-op":
            (folder / "hd3-op.ic").write_text(".ic v(out) = 0.9\n")
        return "done\n"

    monkeypatch.setattr(jbsearch, "run", fake_run)
    text = "* deck\n.param settled=1\n.tran 200p 2u\n.control\nrun\n.endc\n.end\n"
    jbsearch.simulate(tmp_path, "hd3", text)
    assert list(decks) == ["hd3"]
    decks.clear()
    jbsearch.simulate(tmp_path, "hd3", text, first_op=True)
    assert list(decks) == ["hd3-op", "hd3"]
    assert "\nop\nwrnodev hd3-op.ic\n" in decks["hd3-op"]
    assert ".include hd3-op.nodeset\n.control\nrun\n" in decks["hd3"]


@pytest.mark.parametrize("swings", [("2e-06", "0.35"), ("0.35", "2e-06")])
def test_an_oscillating_power_up_gives_no_operating_point(monkeypatch, tmp_path, swings):
    """A circuit whose outputs still move at the end of the power-up has no operating point to give,
    whichever output moves."""
    decks = {}
    monkeypatch.setattr(jbsearch, "run", power_up_runner(decks, "ota", swings))
    text = "* deck\nX1 outp outn o1p o1n f\n.control\nop\n.endc\n.end\n"
    with pytest.raises(jbmeas.MeasureError, match="swing 350 mV.*oscillates"):
        jbsearch.simulate(tmp_path, "ota", text)
    assert "ota" not in decks


def test_a_power_up_without_its_swing_or_its_nodes_fails(monkeypatch, tmp_path):
    def fake_run(folder, name, text):
        if name in ("noise-op", "noise-op-shunt", "noise-op-steps"):
            return FALLBACK
        (folder / "noise-op.ic").write_text(".ic v(out) = 0.81\n")
        return "op done\n"

    monkeypatch.setattr(jbsearch, "run", fake_run)
    with pytest.raises(jbmeas.MeasureError, match="power_up_swing0"):
        jbsearch.simulate(tmp_path, "noise", "* deck\nX1 outp outn f\n.control\nop\n.endc\n.end\n")
    with pytest.raises(jbmeas.MeasureError, match="no nodes outp and outn"):
        jbsearch.simulate(tmp_path, "noise", "* deck\nX1 out1 out2 f\n.control\nop\n.endc\n.end\n")


def test_a_deck_with_a_tone_powers_up_quiet(monkeypatch, tmp_path):
    decks = {}
    monkeypatch.setattr(jbsearch, "run", power_up_runner(decks, "hd3", ("3e-07",)))
    text = "* deck\n.param amplitude=0.4\nX1 outp outn f\n.tran 500p 2u\n.param amplitude=0.35\n.control\nrun\n.endc\n.end\n"
    jbsearch.simulate(tmp_path, "hd3", text, first_op=True)
    assert ".param settled=0\n.param amplitude=0\n.control" in decks["hd3-power-up"]
    assert "amplitude=0\n" not in decks["hd3"] and ".param amplitude=0.35\n" in decks["hd3"]
