from pathlib import Path

import pytest

from flow.reports import (ReportError, antenna_violations, drc_violations, rc_factor, route_violations, setup_checks,
                          timing, unannotated, violators, worst)

CASES = Path(__file__).parent / "cases" / "flow"
DESIGN = "bioslope_logic"
ENDPOINTS = {"cmp_synchroniser.first$_DFF_PN0_/D"}
INPUTS = {"cmp"}


def case(name):
    return (CASES / name).read_text()


# detailed router
def test_route_violations_counts_the_report_entries():
    assert route_violations(case("route_drc.rpt"), case("route.log")) == 3


def test_route_violations_clean_run():
    assert route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_route_violations_must_agree_with_the_log():
    log = case("route.log").replace("Number of violations = 3.", "Number of violations = 2.")
    with pytest.raises(ReportError, match="counts 2"):
        route_violations(case("route_drc.rpt"), log)


def test_route_violations_without_a_count_fail():
    with pytest.raises(ReportError, match="no final violation count"):
        route_violations("", "detailed_route\n")


def test_route_violations_garbled_report_fails():
    report = case("route_drc.rpt").replace("bbox = (30.3400", "bbox (30.3400")
    with pytest.raises(ReportError, match="line 3"):
        route_violations(report, case("route.log"))


# antennas
def test_antenna_violations_takes_the_last_check():
    assert antenna_violations(case("route.log"), case("antenna.rpt")) == 1


def test_antenna_violations_clean_run():
    log = "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"
    assert antenna_violations(log, "") == 0


def test_antenna_violations_without_a_check_fail():
    with pytest.raises(ReportError, match="no antenna check"):
        antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n", "")


def test_antenna_violations_must_agree_with_the_report():
    with pytest.raises(ReportError):
        antenna_violations(case("route.log"), "")
    log = "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"
    with pytest.raises(ReportError):
        antenna_violations(log, case("antenna.rpt"))


# KLayout DRC
def test_drc_violations_counts_markers_and_leaves_density_to_the_chip():
    counted, density = drc_violations(case("drc.lyrdb"), DESIGN)
    assert counted == 3
    assert density == {"M2.j/k": 1, "AFil.g2/g3": 1}


def test_drc_violations_not_xml_fails():
    with pytest.raises(ReportError, match="not XML"):
        drc_violations(case("drc.lyrdb")[:400], DESIGN)


def test_drc_violations_other_xml_fails():
    with pytest.raises(ReportError, match="not a KLayout"):
        drc_violations("<report><items/></report>", DESIGN)


def test_drc_violations_unknown_rule_fails():
    text = case("drc.lyrdb").replace("<category>'V1.a'</category>", "<category>'V9.z'</category>")
    with pytest.raises(ReportError, match="V9.z"):
        drc_violations(text, DESIGN)


def test_drc_violations_blank_report_fails():
    text = case("drc.lyrdb")
    blank = text[:text.index("<categories>")] + "<categories>\n </categories>\n <items>\n </items>\n</report-database>\n"
    with pytest.raises(ReportError, match="no rule"):
        drc_violations(blank, DESIGN)


def test_drc_violations_of_another_cell_fails():
    text = case("drc.lyrdb").replace("<top-cell>bioslope_logic</top-cell>", "<top-cell>gcd</top-cell>")
    with pytest.raises(ReportError, match="'gcd'"):
        drc_violations(text, DESIGN)


def test_drc_violations_of_another_deck_fails():
    text = case("drc.lyrdb").replace("sg13g2_minimal.lydrc", "nokit_minimal.lydrc")
    with pytest.raises(ReportError, match="another deck"):
        drc_violations(text, DESIGN)


# corner timing
def test_timing_reads_setup_and_hold():
    assert timing(case("timing.log")) == pytest.approx({"setup": 0.709382073161701, "hold": -0.0214})


def test_timing_cut_short_fails():
    with pytest.raises(ReportError, match="stops before its end"):
        timing(case("timing.log").replace("bioslope end\n", ""))


def test_timing_missing_hold_fails():
    with pytest.raises(ReportError, match="0 hold lines"):
        timing(case("timing.log").replace("bioslope hold -0.0214\n", ""))


@pytest.mark.parametrize("value", ["1e+30", "inf", "nan", "-", "0.7ns"])
def test_timing_untimed_or_garbled_slack_fails(value):
    with pytest.raises(ReportError):
        timing(case("timing.log").replace("bioslope setup 0.709382073161701", f"bioslope setup {value}"))


def test_timing_in_picoseconds_fails():
    with pytest.raises(ReportError, match="not 1 ns"):
        timing(case("timing.log").replace("9.999999717180685e-10", "1e-12"))


def test_unannotated_leaves_out_dummy_loads():
    assert unannotated(case("timing.log")) == ["_412_/Y"]


def test_unannotated_count_must_match_the_list():
    with pytest.raises(ReportError, match="counts 4"):
        unannotated(case("timing.log").replace("Found 3 unannotated", "Found 4 unannotated"))


def test_unannotated_missing_report_fails():
    with pytest.raises(ReportError, match="no parasitic annotation"):
        unannotated("bioslope end\n")


def test_worst_in_both_orders():
    assert worst({"setup": 0.71, "hold": -0.02}) == ("hold", -0.02)
    assert worst({"hold": -0.02, "setup": 0.71}) == ("hold", -0.02)
    assert worst({"setup": -0.3, "hold": 0.1}) == ("setup", -0.3)
    assert worst({"hold": 0.1, "setup": -0.3}) == ("setup", -0.3)


def test_worst_of_nothing_fails():
    with pytest.raises(ReportError):
        worst({})


# corner RC
def test_rc_factor_reads_the_corner():
    assert rc_factor(case("timing.log"), 1.12) == 1.12


def test_rc_factor_of_the_other_corner_fails():
    with pytest.raises(ReportError, match="not 0.88"):
        rc_factor(case("timing.log"), 0.88)


def test_rc_factor_missing_fails():
    with pytest.raises(ReportError, match="0 rc_factor"):
        rc_factor(case("timing.log").replace("bioslope rc_factor 1.12\n", ""), 1.12)


# check_setup and the violators
def test_setup_checks_allow_the_synchroniser_alone():
    setup_checks(case("timing.log"), ENDPOINTS, INPUTS)


def test_setup_checks_other_unconstrained_endpoint_fails():
    text = case("timing.log").replace("There is 1 unconstrained endpoint.\n",
                                      "There are 2 unconstrained endpoints.\n  counter.done$_DFFE_PN0P_/D\n")
    with pytest.raises(ReportError, match="counter.done"):
        setup_checks(text, ENDPOINTS, INPUTS)


def test_setup_checks_count_must_match_the_list():
    text = case("timing.log").replace("There is 1 unconstrained endpoint.", "There are 2 unconstrained endpoints.")
    with pytest.raises(ReportError, match="lists 1"):
        setup_checks(text, ENDPOINTS, INPUTS)


def test_setup_checks_other_finding_fails():
    text = case("timing.log").replace("bioslope checks end", "Warning: There is 1 unclocked register/latch pin.\n"
                                      "  counter.done$_DFFE_PN0P_/CLK\nbioslope checks end")
    with pytest.raises(ReportError, match="unclocked"):
        setup_checks(text, ENDPOINTS, INPUTS)


def test_setup_checks_garbled_line_fails():
    text = case("timing.log").replace("Warning: There is 1 unconstrained", "Warning: there is one unconstrained")
    with pytest.raises(ReportError, match="check_setup says"):
        setup_checks(text, ENDPOINTS, INPUTS)


def test_setup_checks_missing_section_fails():
    with pytest.raises(ReportError, match="no checks section"):
        setup_checks(case("timing.log").replace("bioslope checks end\n", ""), ENDPOINTS, INPUTS)


def test_violators_clean_run():
    violators(case("timing.log"))


def test_violators_fanout_fails():
    with pytest.raises(ReportError, match="place120/X"):
        violators(case("violators.log"))


def test_violators_missing_section_fails():
    with pytest.raises(ReportError, match="no violators section"):
        violators(case("timing.log").replace("bioslope violators begin\n", ""))
