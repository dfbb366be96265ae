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
.subckt jb_capbank out vg t0 t1 t2 t3 vdd vss
XCB1 vg out sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XM0 top0 t0 vg vg sky130_fd_pr__nfet_01v8_lvt L=0.35 W=5 nf=1
XM3 top3 t3 vg vg sky130_fd_pr__nfet_01v8_lvt L=0.35 W=40 nf=8
XMI tb t0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.ends
.subckt jb_ota inp inn oxp oxn cmc ib1 ib2 ib3 vdd vss
XM1A x1a inp t1 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=64 nf=8
.ends
.subckt jb_modesw a b en vdd vss
XM1 a gate b b sky130_fd_pr__nfet_01v8_lvt L=0.35 W=80 nf=16
.ends
"""


def test_switches_are_the_lvt_nmos_of_the_banks_and_mode_switch(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    assert jbsearch.switch_devices(tmp_path / "cells.spice") == [
        ("jb_capbank", "xm0"), ("jb_capbank", "xm3"), ("jb_modesw", "xm1")]


def test_a_netlist_without_switches_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt jb_ota a b\n.ends\n")
    with pytest.raises(jbmeas.MeasureError, match="no switches"):
        jbsearch.switch_devices(tmp_path / "cells.spice")


def test_outside_signoff_the_benches_refuse_to_run(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert jbsearch.main(["jbsearch.py", "trim"]) == 1


def test_a_trim_code_out_of_range_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_TRIM", "16")
    monkeypatch.setattr(jbsearch, "search", lambda folder, wide: ({code: 20e6 for code in range(16)}, {}))
    with pytest.raises(jbmeas.MeasureError, match="no code"):
        jbsearch.chosen_code(tmp_path, 1)
