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


def test_a_failed_first_op_powers_up_with_powerup_set_and_starts_from_its_end(monkeypatch, tmp_path):
    decks = {}

    def fake_run(folder, name, text):
        decks[name] = text
        if name in ("ota-op", "ota-op-steps"):
            return "Note: Transient op started\nNote: Transient op finished successfully\n"
        if name == "ota-power-up":
            (folder / "ota-op.ic").write_text(".ic v(out) = 0.81\n")
        return "op done\n"

    monkeypatch.setattr(jbsearch, "run", fake_run)
    text = "* deck\n.param powerup=0\nL1 a b {powerup ? 1n : 1e9}\n.control\nop\n.endc\n.end\n"
    jbsearch.simulate(tmp_path, "ota", text)
    assert list(decks) == ["ota-op", "ota-op-steps", "ota-power-up", "ota"]
    assert ".param powerup=0" in decks["ota-op"]
    assert ".option srcsteps=50 itl1=1000\n.control\nop\n" in decks["ota-op-steps"]
    assert ".param powerup=1\n.param settled=0\n.control" in decks["ota-power-up"]
    assert "tran 20n 30u uic" in decks["ota-power-up"]
    assert ".param powerup=0" in decks["ota"] and ".include ota-op.nodeset" in decks["ota"]
    assert (tmp_path / "ota-op.nodeset").read_text() == ".nodeset v(out) = 0.81\n"


def test_a_first_op_found_by_more_source_steps_needs_no_power_up(monkeypatch, tmp_path):
    decks = {}

    def fake_run(folder, name, text):
        decks[name] = text
        if name == "ota-op":
            return "Note: Transient op started\nNote: Transient op finished successfully\n"
        if name == "ota-op-steps":
            (folder / "ota-op.ic").write_text(".ic v(out) = 0.8\n")
        return "op done\n"

    monkeypatch.setattr(jbsearch, "run", fake_run)
    text = "* deck\n.control\nop\n.endc\n.end\n"
    jbsearch.simulate(tmp_path, "ota", text)
    assert list(decks) == ["ota-op", "ota-op-steps", "ota"]
    assert "srcsteps" not in decks["ota"] and ".include ota-op.nodeset" in decks["ota"]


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
