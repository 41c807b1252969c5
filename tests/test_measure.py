import pytest

from radix_sar.measure import (MeasureError, array_eighths, array_groups, array_weight_errors,
                               capacitance_weights, code_at, endpoint_error, endpoint_offset,
                               gain_error_pct, mean_codes, read_levels, untrimmed_error,
                               weight_errors)

VREF = 1.2
LSB = VREF / 1024


def test_levels_read_with_comments():
    assert read_levels("# volts\n0.05\n0.3  # second\n", 2) == [0.05, 0.3]


@pytest.mark.parametrize("text", ["0.05\n", "0.05\n0.3\n0.6\n", "0.05\n0,3\n", "0.05\nnan?\n", ""])
def test_levels_missing_or_garbled(text):
    with pytest.raises(MeasureError):
        read_levels(text, 2)


def test_untrimmed_error_known_answer():
    volts = [100 * LSB, 512 * LSB, 900 * LSB]
    assert untrimmed_error([103, 500, 900], volts, VREF) == pytest.approx(12)
    # half the reference would double every ideal code
    assert untrimmed_error([103, 500, 900], volts, VREF / 2) == pytest.approx(900)


def test_untrimmed_error_either_order():
    volts = [100 * LSB, 900 * LSB]
    assert untrimmed_error([97, 905], volts, VREF) == pytest.approx(5)
    assert untrimmed_error([905, 97], volts[::-1], VREF) == pytest.approx(5)
    assert untrimmed_error([105, 897], volts, VREF) == pytest.approx(5)


def test_untrimmed_error_needs_a_code_an_input():
    with pytest.raises(MeasureError):
        untrimmed_error([1, 2], [0.1], VREF)
    with pytest.raises(MeasureError):
        untrimmed_error([], [], VREF)


def test_endpoint_error_known_answer():
    volts = [0.0, 0.3, 0.6, 0.9, 1.2]
    assert endpoint_error([0, 255, 510, 765, 1020], volts) == pytest.approx(0)
    assert endpoint_error([0, 255, 513, 765, 1020], volts) == pytest.approx(3)
    assert endpoint_error([0, 255, 508, 765, 1020], volts) == pytest.approx(2)


def test_endpoint_error_worst_in_either_place():
    volts = [0.0, 0.3, 0.6, 0.9, 1.2]
    assert endpoint_error([0, 259, 510, 764, 1020], volts) == pytest.approx(4)
    assert endpoint_error([0, 254, 510, 769, 1020], volts) == pytest.approx(4)


def test_endpoint_error_rejects_bad_inputs():
    with pytest.raises(MeasureError):
        endpoint_error([0, 1020], [0.0, 1.2])
    with pytest.raises(MeasureError):
        endpoint_error([0, 510, 1020], [1.2, 0.6, 0.0])
    with pytest.raises(MeasureError):
        endpoint_error([0, 510], [0.0, 0.6, 1.2])


def test_gain_error_sign_and_size():
    volts = [0.0, 0.6, 1.2]
    assert gain_error_pct([0, 512, 1024], volts, VREF) == pytest.approx(0)
    assert gain_error_pct([0, 507, 1014], volts, VREF) == pytest.approx(-0.9765625)
    assert gain_error_pct([10, 522, 1044], volts, VREF) == pytest.approx(0.9765625)
    with pytest.raises(MeasureError):
        gain_error_pct([5, 5], [0.6, 0.6], VREF)


def test_endpoint_offset_sign_and_size():
    volts = [0.0, 0.6, 1.2]
    assert endpoint_offset([0, 512, 1024], volts) == pytest.approx(0)
    assert endpoint_offset([4, 500, 1000], volts) == pytest.approx(4)
    # the line through the end codes, taken back to 0 V from a first input above it
    assert endpoint_offset([100, 400, 700], [0.1, 0.4, 0.7]) == pytest.approx(0)
    assert endpoint_offset([90, 390, 690], [0.1, 0.4, 0.7]) == pytest.approx(-10)
    assert endpoint_offset([110, 410, 710], [0.1, 0.4, 0.7]) == pytest.approx(10)
    # a steeper line through the same first code meets 0 V lower
    assert endpoint_offset([100, 430, 760], [0.1, 0.4, 0.7]) == pytest.approx(-10)


def test_mean_codes_known_answer():
    assert mean_codes([4, 4, 5, 5, 144, 145, 145, 145], 4) == [4.5, 144.75]
    assert mean_codes([145, 145, 145, 144, 5, 5, 4, 4], 4) == [144.75, 4.5]
    assert mean_codes([7, 9], 1) == [7, 9]


def test_mean_codes_needs_whole_runs():
    with pytest.raises(MeasureError):
        mean_codes([4, 4, 5], 2)
    with pytest.raises(MeasureError):
        mean_codes([], 4)
    with pytest.raises(MeasureError):
        mean_codes([4, 4], 0)


def test_endpoint_offset_needs_two_inputs():
    with pytest.raises(MeasureError):
        endpoint_offset([3], [0.0])
    with pytest.raises(MeasureError):
        endpoint_offset([3, 5], [0.6, 0.6])
    with pytest.raises(MeasureError):
        endpoint_offset([3, 5, 7], [0.0, 1.2])


def test_weight_errors_known_answer():
    drawn = [280.0, 150.0, 80.0, 43.0, 23.0, 12.0, 7.0, 4.0, 2.0, 1.0]
    assert weight_errors(drawn, drawn) == pytest.approx([0, 0, 0, 0])

    # two weights read wrong by opposite amounts keep the sum, so each error stands alone
    table = list(drawn)
    table[0] += 1.5
    table[3] -= 1.5
    assert weight_errors(table, drawn) == pytest.approx([1.5, 0, 0, -1.5])
    swapped = list(drawn)
    swapped[0] -= 1.5
    swapped[3] += 1.5
    assert weight_errors(swapped, drawn) == pytest.approx([-1.5, 0, 0, 1.5])


def test_weight_errors_normalise_to_the_sum():
    drawn = [280.0, 150.0, 80.0, 43.0, 23.0, 12.0, 7.0, 4.0, 2.0, 1.0]
    # a table read 2 % large everywhere is a gain, not a weight error
    assert weight_errors([1.02 * weight for weight in drawn], drawn) == pytest.approx([0, 0, 0, 0])
    assert weight_errors(drawn, [2 * weight for weight in drawn]) == pytest.approx([0, 0, 0, 0])


def test_weight_errors_need_ten_weights():
    with pytest.raises(MeasureError):
        weight_errors([280.0] * 9, [280.0] * 10)


def array_netlist():
    import importlib.util
    from pathlib import Path

    script = Path(__file__).resolve().parents[1] / "scripts" / "gen_cdac.py"
    spec = importlib.util.spec_from_file_location("gen_cdac", script)
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    return generator.cdac_p() + generator.cdac_n()


def test_array_weights_known_answer():
    weights = capacitance_weights(array_groups(array_netlist()))
    # the p side holds 916 units under its top plate, the n side 928
    assert weights[0] == pytest.approx((280 / 916 + 280 / 928) / 2)
    assert weights[1] == pytest.approx(150 / 916)
    assert weights[2] == pytest.approx((80 / 916 + 80 / 928) / 2)
    assert weights[9] == pytest.approx(1 / 916)


def test_array_weights_see_a_short_group():
    netlist = array_netlist()
    lines = netlist.splitlines()
    # three units of dp1 dropped, so only the down half of step 1 shrinks
    dropped = [line for line in lines if line.startswith("xcdp1_")][:3]
    shorter = "\n".join(line for line in lines if line not in dropped)
    nominal = capacitance_weights(array_groups(netlist))
    short = capacitance_weights(array_groups(shorter))
    assert short[0] == pytest.approx((277 / 913 + 280 / 928) / 2)
    assert short[0] < nominal[0]
    assert short[1] > nominal[1]


def test_array_weights_missing_parts():
    netlist = array_netlist()
    with pytest.raises(MeasureError):
        array_groups(netlist.split(".subckt cdac_n")[0])
    without_up4 = "\n".join(line for line in netlist.splitlines() if not line.startswith("xcup4_"))
    with pytest.raises(MeasureError):
        capacitance_weights(array_groups(without_up4))
    with pytest.raises(MeasureError):
        array_groups("* nothing here\n")


def test_code_at_in_either_order():
    volts = [0.0, 0.6, 1.2]
    assert code_at([2, 509, 1019], volts, VREF) == 1019
    assert code_at([1019, 509, 2], volts[::-1], VREF) == 1019
    assert code_at([2, 509, 1019], volts, VREF / 2) == 509


def test_code_at_needs_the_input():
    with pytest.raises(MeasureError):
        code_at([2, 509], [0.0, 0.6], VREF)
    with pytest.raises(MeasureError):
        code_at([2, 509, 1019], [0.0, 1.2], VREF)
    with pytest.raises(MeasureError):
        code_at([], [], VREF)


UNIT_F = 2.76e-15


def extracted(p_lines, n_lines):
    """A small netlist in the form that Magic's extraction writes."""
    return "\n".join(["* cdac_p, extracted by Magic",
                      ".subckt cdac_p top pdp1 pdp2 fine pq1 vss",
                      *p_lines,
                      "X9 fine top sky130_fd_pr__cap_mim_m3_1 l=1 w=1",
                      "X10 vss vss sky130_fd_pr__cap_mim_m3_1 l=1 w=1",
                      "Rsubstrate untied_substrate 0 1m",
                      ".ends cdac_p",
                      ".subckt cdac_n top ndn1 vss",
                      *n_lines,
                      ".ends cdac_n", ""])


def test_extracted_groups_known_answer():
    netlist = extracted(["X0 top pdp1 sky130_fd_pr__cap_mim_m3_1 l=1 w=1",
                         "X1 top pdp1 sky130_fd_pr__cap_mim_m3_1 l=1 w=1",
                         "X2 top pdp2 sky130_fd_pr__cap_mim_m3_1 l=2 w=1",
                         "Cw0 pdp1 top 0.5f",
                         "Cw1 pdp1 pdp2 3e-14",
                         "Cw2 top untied_substrate 1.5e-16"],
                        ["X0 top ndn1 sky130_fd_pr__cap_mim_m3_1 l=1 w=1"])
    groups = array_groups(netlist)
    assert groups[("cdac_p", "pdp1")] == pytest.approx(2 * UNIT_F + 0.5e-15)
    # a 1 x 2 um unit: 4 fF of area and 1.14 fF of edge
    assert groups[("cdac_p", "pdp2")] == pytest.approx(5.14e-15)
    assert groups[("cdac_p", "untied_substrate")] == pytest.approx(0.15e-15)
    assert groups[("cdac_n", "ndn1")] == pytest.approx(UNIT_F)
    # wiring between two bottom plates, the bridge and the shorted dummy stay out
    assert ("cdac_p", "fine") not in groups
    assert ("cdac_p", "vss") not in groups
    assert len(groups) == 4


def test_extracted_wiring_either_terminal_order():
    units = ["X0 top pdp1 sky130_fd_pr__cap_mim_m3_1 l=1 w=1",
             "X1 top pdp2 sky130_fd_pr__cap_mim_m3_1 l=1 w=1"]
    n_side = ["X0 top ndn1 sky130_fd_pr__cap_mim_m3_1 l=1 w=1"]
    one = array_groups(extracted(units + ["Cw0 top pdp1 0.2f", "Cw1 pdp2 top 0.7f"], n_side))
    two = array_groups(extracted(units + ["Cw0 pdp1 top 0.7f", "Cw1 top pdp2 0.2f"], n_side))
    assert one[("cdac_p", "pdp1")] == pytest.approx(UNIT_F + 0.2e-15)
    assert one[("cdac_p", "pdp2")] == pytest.approx(UNIT_F + 0.7e-15)
    assert two[("cdac_p", "pdp1")] == pytest.approx(UNIT_F + 0.7e-15)
    assert two[("cdac_p", "pdp2")] == pytest.approx(UNIT_F + 0.2e-15)


@pytest.mark.parametrize("line", ["Cw0 pdp1 top 0.5q",
                                  "Cw0 pdp1 top fF",
                                  "Cw0 pdp1 top 1,5e-15",
                                  "X3 top pdp1 sky130_fd_pr__cap_mim_m3_1 l=1"])
def test_extracted_garbled_lines_fail(line):
    netlist = extracted(["X0 top pdp1 sky130_fd_pr__cap_mim_m3_1 l=1 w=1", line],
                        ["X0 top ndn1 sky130_fd_pr__cap_mim_m3_1 l=1 w=1"])
    with pytest.raises(MeasureError):
        array_groups(netlist)


def test_extracted_missing_side_fails():
    netlist = extracted(["X0 top pdp1 sky130_fd_pr__cap_mim_m3_1 l=1 w=1"], [])
    with pytest.raises(MeasureError):
        array_groups(netlist)


def test_array_weight_errors_known_answer():
    groups = array_groups(array_netlist())
    # the n side's 928 units against the p side's 916 make the steps with a
    # half on the n side (1 and 3) 0.65 % lighter than the others
    assert array_weight_errors(groups) == pytest.approx([-0.261, 0.388, -0.261, 0.388], abs=0.002)

    # with 12 units less on the n side's fixed group both sides hold 916
    balanced = dict(groups)
    balanced[("cdac_n", "vss")] -= 12 * UNIT_F
    assert array_weight_errors(balanced) == pytest.approx([0.0, 0.0, 0.0, 0.0], abs=1e-6)
    assert array_eighths(balanced)[5:] == pytest.approx([96, 56, 32, 16, 8], abs=0.001)

    # 15 units more on dp2 grow the down half of step 2 by 10 % and the p side
    # by 1.6 %; after both sums are taken out step 2 reads 3.21 % high
    heavier = dict(balanced)
    heavier[("cdac_p", "pdp2")] += 15 * UNIT_F
    assert array_weight_errors(heavier) == pytest.approx([-0.905, 3.214, -0.905, -1.701], abs=0.01)

    lighter = dict(balanced)
    lighter[("cdac_p", "pdp2")] -= 15 * UNIT_F
    assert array_weight_errors(lighter) == pytest.approx([0.936, -3.327, 0.936, 1.761], abs=0.01)
