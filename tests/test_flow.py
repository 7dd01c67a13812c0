# Flow report reader tests
import pytest

from flow.reports import ReportError, corner_slacks, design_size, route_violations, worst_slacks


def timing(corner, setup, hold):
    return (f"corner {corner}\nrc factor 1.11\nworst slack max {setup}\nworst slack min {hold}\n"
            f"tns max 0.0000\ntns min 0.0000\n")


ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 37.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
"""

DRC_REPORT = """violation type: Short
	srcs: net:_0123_ net:_0456_
	bbox = ( 10.2, 20.1 ) - ( 10.4, 20.3 ) on Layer Metal2
violation type: Metal2.Spacing
	srcs: net:_0789_ obs:blockage
	bbox = ( 30.0, 40.0 ) - ( 30.1, 40.2 ) on Layer Metal2
"""


# timing reports

def test_corner_report_gives_both_sides():
    assert corner_slacks(timing("slow", "0.3125", "0.0410")) == ("slow", 0.3125, 0.0410)
    assert corner_slacks(timing("fast", "-1.5000", "-0.0200")) == ("fast", -1.5, -0.02)
    print("corner reports: known answers held")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_each_side_in_either_order(order):
    # setup is worst at slow and hold at fast, so neither comes from one corner alone
    reports = {"slow": timing("slow", "0.2000", "0.3000"), "fast": timing("fast", "1.4000", "0.0500")}
    texts = {name: reports[name] for name in order}
    setup, hold, found = worst_slacks(texts, ["slow", "fast"])
    assert (setup, hold) == (0.2, 0.05)
    assert found == {"slow": (0.2, 0.3), "fast": (1.4, 0.05)}
    print(f"order {order}: setup {setup}, hold {hold}")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_negative_slack_wins_in_either_order(order):
    reports = {"slow": timing("slow", "-0.7500", "0.1000"), "fast": timing("fast", "0.9000", "-0.0300")}
    setup, hold, _ = worst_slacks({name: reports[name] for name in order}, ["slow", "fast"])
    assert (setup, hold) == (-0.75, -0.03)


@pytest.mark.parametrize("text, reason", [
    ("", "no corner"),
    ("corner slow\nworst slack max 0.1000\n", "no worst min"),
    ("worst slack max 0.1000\nworst slack min 0.1000\n", "no corner"),
    ("corner slow\nworst slack max INF\nworst slack min 0.1000\n", "no path was timed"),
    ("corner slow\nworst slack max 0.1x\nworst slack min 0.1000\n", "not a number"),
    ("corner slow\nworst slack max 0.1\nworst slack max 0.2\nworst slack min 0.1\n", "twice"),
])
def test_garbled_timing_report_fails(text, reason):
    with pytest.raises(ReportError, match=reason):
        corner_slacks(text)


def test_missing_corner_fails():
    with pytest.raises(ReportError, match="no timing report for corner fast"):
        worst_slacks({"slow": timing("slow", "0.1", "0.1")}, ["slow", "fast"])


def test_foreign_or_repeated_corner_fails():
    with pytest.raises(ReportError, match="not one of"):
        worst_slacks({"a": timing("slow", "0.1", "0.1"), "b": timing("typ", "0.1", "0.1")},
                     ["slow", "fast"])
    with pytest.raises(ReportError, match="reported twice"):
        worst_slacks({"a": timing("slow", "0.1", "0.1"), "b": timing("slow", "0.2", "0.2")},
                     ["slow", "fast"])


# routing violations

def test_violations_from_report_and_last_count():
    assert route_violations(DRC_REPORT, ROUTE_LOG) == 2
    clean_log = ROUTE_LOG.replace("= 2.", "= 0.")
    assert route_violations("", clean_log) == 0
    print("route violations: known answers held")


def test_violation_counts_that_disagree_fail():
    with pytest.raises(ReportError, match="lists 2 violations"):
        route_violations(DRC_REPORT, ROUTE_LOG.replace("= 2.", "= 0."))
    with pytest.raises(ReportError, match="lists 0 violations"):
        route_violations("", ROUTE_LOG)


def test_missing_routing_output_fails():
    with pytest.raises(ReportError, match="no detailed routing DRC report"):
        route_violations(None, ROUTE_LOG)
    with pytest.raises(ReportError, match="no detailed routing log"):
        route_violations(DRC_REPORT, None)
    with pytest.raises(ReportError, match="no violation count"):
        route_violations(DRC_REPORT, "[INFO DRT-0195] Start 0th optimization iteration.\n")


# cell models for the netlist run

FLOP = """module sg13g2_dfrbpq_1 (Q, CLK, D, RESET_B);
	output Q;
	input CLK, D, RESET_B;
	reg notifier;
	wire delayed_D, delayed_RESET_B, delayed_CLK;
	not (int_fwire_r, delayed_RESET_B);
	ihp_dff_r (int_fwire_IQ, notifier, delayed_CLK, delayed_D, int_fwire_r, xcr_0);
	specify
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
	endspecify
endmodule
"""


def kit(tmp_path, text, udp=True):
    folder = tmp_path / "pdk" / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    folder.mkdir(parents=True)
    (folder / "sg13g2_stdcell.v").write_text(text)
    if udp:
        (folder / "sg13g2_udp.v").write_text("primitive ihp_dff_r (q, v, clk, d, r, xcr);\nendprimitive\n")
    return tmp_path / "pdk"


def test_cell_models_lose_specify_and_delayed_pins(tmp_path, monkeypatch):
    from flow.netlist import cell_models

    monkeypatch.setenv("PDK_ROOT", str(kit(tmp_path, FLOP)))
    copy, udp = cell_models(tmp_path)
    text = copy.read_text()
    assert "endspecify" not in text and "$setuphold" not in text and "delayed_" not in text
    assert "ihp_dff_r (int_fwire_IQ, notifier, CLK, D, int_fwire_r, xcr_0);" in text
    assert udp.name == "sg13g2_udp.v"
    print("cell models: specify dropped, delayed pins connected")


@pytest.mark.parametrize("text, udp, reason", [
    (FLOP, False, "no UDP models"),
    (FLOP.replace("\tspecify\n", "").replace("\tendspecify\n", ""), True, "no specify block"),
])
def test_unexpected_cell_models_fail(tmp_path, monkeypatch, text, udp, reason):
    from flow.bench import FlowError
    from flow.netlist import cell_models

    monkeypatch.setenv("PDK_ROOT", str(kit(tmp_path, text, udp)))
    with pytest.raises(FlowError, match=reason):
        cell_models(tmp_path)


def test_missing_cell_models_fail(tmp_path, monkeypatch):
    from flow.bench import FlowError
    from flow.netlist import cell_models

    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FlowError, match="no cell models"):
        cell_models(tmp_path)


# size

def test_size_from_report():
    text = timing("slow", "0.1", "0.1") + "cells 12345\nDesign area 98765 um^2 36% utilization.\n"
    assert design_size(text) == (12345, 98765.0)


@pytest.mark.parametrize("text", ["cells 12\n", "Design area 5 um^2 1% utilization.\n",
                                  "cells 12\nDesign area 5x um^2 1% utilization.\n"])
def test_size_missing_or_garbled_fails(text):
    with pytest.raises(ReportError):
        design_size(text)
