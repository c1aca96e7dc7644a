from pathlib import Path

import pytest

from rioneuron import parasitics
from rioneuron.parasitics import ParasiticsError

CASE = Path(__file__).parent / "cases" / "parasitics_small.spice"

LONE = {2.0: {"plate": 0.4e-15, "bottom": 0.5e-15, "top": 0.2e-15}}
MODEL = {2.0: 9.0e-15}


def small():
    return parasitics.parse_netlist(CASE.read_text())


# parser on the hand-written case

def test_ports_follow_the_continuation_line():
    netlist = small()
    assert netlist.ports[:3] == ["vdd", "vss", "vreset"]
    assert netlist.ports[-5:] == ["trim0", "cal", "s", "n", "vmem"]
    assert len(netlist.ports) == 18


def test_capacitors_add_up_by_pair_in_any_order_and_unit():
    netlist = small()
    assert netlist.between("x", "xsyn0_plate1") == pytest.approx(1.5e-15)
    assert netlist.between("xsyn0_plate1", "x") == pytest.approx(1.5e-15)
    assert netlist.between("x", "xsyn0_plate0") == pytest.approx(0.55e-15)
    assert netlist.between("phi2", "x") == pytest.approx(0.04e-15)
    assert netlist.between("x", "vss") == pytest.approx(25e-15)
    assert netlist.between("x", "phi1e") == 0.0
    assert netlist.between("n", "vmem") == pytest.approx(0.12e-15)


def test_a_capacitor_on_one_net_is_left_out():
    assert frozenset(["x"]) not in small().coupling
    assert "x" not in small().on("x")


def test_units_are_counted_by_nets_and_side_without_shorted_dummies():
    units = parasitics.mim_units(small())
    assert units[("x", "xsyn0_plate1", 2.0)] == 2
    assert units[("x", "xsyn0_plate0", 2.0)] == 1
    assert units[("s", "xtrim_plate0", 1.37)] == 1
    assert ("x", "x", 2.0) not in units
    assert sum(units.values()) == 5


def test_the_transistor_keeps_its_four_nets_across_a_continuation():
    name, nets, model, params = [d for d in small().devices if d[0] == "X6"][0]
    assert nets == ("xsyn0_plate0", "w0_0", "xsyn0_switched", "vss")
    assert model == "sky130_fd_pr__nfet_01v8"
    assert params["w"] == "0.42"


@pytest.mark.parametrize("text, number", [("1.5e-15", 1.5e-15), ("0.38868f", 0.38868e-15), ("2fF", 2e-15),
                                          ("40a", 40e-18), ("1meg", 1e6), ("3p", 3e-12), (".5n", 0.5e-9)])
def test_spice_numbers(text, number):
    assert parasitics.spice_number(text) == pytest.approx(number)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("Cw4 phi2 x 40a", "R1 phi2 x 1k"),
    lambda text: text.replace(".ends charge_core", ""),
    lambda text: text.replace(".subckt charge_core", ".subckt ota_core"),
    lambda text: text.replace("Cw5 x phi1 0.03f", "Cw5 x phi1 some"),
    lambda text: text.replace("Cw5 x phi1 0.03f", "Cw5 x 0.03f"),
])
def test_a_line_that_cannot_be_read_fails(change):
    with pytest.raises(ParasiticsError):
        parasitics.parse_netlist(change(CASE.read_text()))


def test_a_top_level_netlist_is_read_without_a_cell():
    text = "* lone\nX0 top0 bottom0 sky130_fd_pr__cap_mim_m3_1 l=2 w=2\nC0 bottom0 top0 0.38868f\n.end\n"
    netlist = parasitics.parse_netlist(text, cell=None)
    assert netlist.between("top0", "bottom0") == pytest.approx(0.38868e-15)
    assert parasitics.mim_units(netlist)[("top0", "bottom0", 2.0)] == 1


def test_a_unit_that_is_not_square_fails():
    netlist = parasitics.parse_netlist("X0 a b sky130_fd_pr__cap_mim_m3_1 l=2 w=3\n", cell=None)
    with pytest.raises(ParasiticsError):
        parasitics.mim_units(netlist)


# figures on a whole core written out here, with known answers

def core(extra_bit=(0.1, 0.1, 0.1, 0.1), extra_cf=0.1, x_vmem=0.0, phi=(0.0, 0.0), data_x=0.05,
         skip=None, short=None, x_vss=50.0, n_vmem=0.0):
    """A charge core whose every unit carries LONE's plate figure plus the given extra (fF).
    skip leaves out a synapse bit, short one unit of a bit (as a shorted dummy)."""
    lone = LONE[2.0]["plate"] * 1e15
    ports = ["vdd", "vss", "vreset", *(f"spike{k}" for k in range(8)),
             *(f"w{k}_{b}" for k in range(8) for b in (3, 2, 1, 0)), *(f"s{k}" for k in range(8)),
             "mask", "phi1", "phi2", "phi1e", "phi2e", "reset", *(f"trim{b}" for b in range(6)),
             "cal", "s", "n", "vmem"]
    lines = [".subckt charge_core " + " ".join(ports)]
    number = 0
    for k in range(8):
        for b in range(4):
            plate = f"xsyn{k}_plate{b}"
            if (k, b) == skip:
                continue
            for unit in range(2 ** b):
                bottom = "x" if (k, b) == short and unit == 0 else plate
                lines.append(f"X{number} x {bottom} sky130_fd_pr__cap_mim_m3_1 l=2 w=2")
                number += 1
            units = 2 ** b - ((k, b) == short)
            lines.append(f"Cp{k}{b} x {plate} {units * (lone + extra_bit[b])}f")
    for _ in range(150):
        lines.append(f"X{number} s vmem sky130_fd_pr__cap_mim_m3_1 l=2 w=2")
        number += 1
    lines.append(f"Ccf s vmem {150 * (lone + extra_cf)}f")
    for _ in range(320):
        lines.append(f"X{number} n s sky130_fd_pr__cap_mim_m3_1 l=2 w=2")
        number += 1
    lines.append(f"Ccaz n s {320 * lone}f")
    lines += [f"Cxv x vmem {x_vmem}f", f"Cnv vmem n {n_vmem}f", f"C1 phi1 x {phi[0]}f", f"C2 phi2 x {phi[1]}f",
              f"Cd1 spike3 x {data_x}f", "Cd2 w5_2 x 0.02f", "Cd3 trim4 s 0.07f", "Cd4 reset n 0.03f",
              "Cg gx1 x 0.09f", f"Cxg x vss {x_vss}f", "Csg s vss 300f", "Cpe phi1e x 0.01f", "Cpf phi2e x 0.01f",
              ".ends charge_core"]
    return parasitics.parse_netlist("\n".join(lines) + "\n")


def test_equal_extras_give_exactly_150_units_and_no_gain_error():
    result, _ = parasitics.figures(core(), LONE, MODEL)
    assert result["cf_units"] == pytest.approx(150)
    assert result["gain_error_pct"] == pytest.approx(0, abs=1e-9)
    for b in range(4):
        assert result[f"bit{b}_extra_fF"] == pytest.approx(0.1)
        assert result[f"bit{b}_spread_fF"] == pytest.approx(0, abs=1e-9)
    assert result["lone_plate_fF"] == pytest.approx(0.4)
    assert result["unit_fF"] == pytest.approx(9.0)


def test_x_to_vmem_adds_to_cf():
    result, _ = parasitics.figures(core(x_vmem=1.5), LONE, MODEL)
    # Cf = 150 x 9.1 + 1.5 fF against a unit of 9.1 fF
    assert result["cf_units"] == pytest.approx(150 + 1.5 / 9.1)
    assert result["x_vmem_fF"] == pytest.approx(1.5)


def test_n_to_vmem_is_its_own_figure_and_leaves_cf_alone():
    result, _ = parasitics.figures(core(n_vmem=0.12), LONE, MODEL)
    assert result["n_vmem_fF"] == pytest.approx(0.12)
    assert result["cf_units"] == pytest.approx(150)
    result, _ = parasitics.figures(core(), LONE, MODEL)
    assert result["n_vmem_fF"] == 0.0


def test_a_heavier_bit_shows_in_its_extra_and_the_gain_error():
    result, _ = parasitics.figures(core(extra_bit=(0.1, 0.1, 0.2, 0.1)), LONE, MODEL)
    assert result["bit2_extra_fF"] == pytest.approx(0.2)
    assert result["bit_spread_fF"] == pytest.approx(0, abs=1e-9)
    assert result["gain_error_pct"] == pytest.approx(100 * 0.1 / 9.1)


def test_a_shorted_unit_reads_as_a_gain_error_of_its_bit():
    result, _ = parasitics.figures(core(short=(5, 2)), LONE, MODEL)
    assert result["gain_error_pct"] == pytest.approx(25)
    assert result["bit2_spread_fF"] == pytest.approx(0, abs=1e-9)


def test_phase_figure_is_the_difference_of_phi2_and_phi1():
    result, _ = parasitics.figures(core(phi=(0.03, 0.045)), LONE, MODEL)
    assert result["phase_x_fF"] == pytest.approx(0.015)
    assert result["phi2_x_fF"] == pytest.approx(0.045)
    result, _ = parasitics.figures(core(phi=(0.045, 0.03)), LONE, MODEL)
    assert result["phase_x_fF"] == pytest.approx(0.015)
    assert result["phase_e_x_fF"] == pytest.approx(0)


def test_data_figures_take_ports_only_and_name_the_worst():
    result, worst = parasitics.figures(core(data_x=0.05), LONE, MODEL)
    assert result["data_x_fF"] == pytest.approx(0.05)
    assert worst["data_x"] == "spike3"
    assert result["data_s_fF"] == pytest.approx(0.07)
    assert worst["data_s"] == "trim4"
    assert result["data_n_fF"] == pytest.approx(0.03)
    assert result["inner_x_fF"] == pytest.approx(0.09)
    assert worst["inner_x"] == "gx1"


def test_wiring_on_x_leaves_out_the_lone_plate_figure():
    result, _ = parasitics.figures(core(x_vss=50.0), LONE, MODEL)
    # 120 units of 0.1 fF beyond the lone figure, 50 fF to vss and the small lines
    wiring = 120 * 0.1 + 50.0 + 0.05 + 0.02 + 0.09 + 0.01 + 0.01
    assert result["x_wiring_fF"] == pytest.approx(wiring)
    assert result["x_wiring_pct"] == pytest.approx(100 * wiring / (120 * 9.0))


def test_caz_and_s_to_ground():
    result, _ = parasitics.figures(core(), LONE, MODEL)
    assert result["caz_units"] == 320
    assert result["caz_bottom_fF"] == pytest.approx(320 * 0.5)
    assert result["s_ground_fF"] == pytest.approx(300)


@pytest.mark.parametrize("netlist", [
    lambda: core(skip=(3, 2)),
    lambda: parasitics.parse_netlist(CASE.read_text()),
])
def test_a_core_without_every_synapse_plate_fails(netlist):
    with pytest.raises(ParasiticsError):
        parasitics.figures(netlist(), LONE, MODEL)


def test_a_unit_size_without_a_lone_figure_fails():
    with pytest.raises(ParasiticsError):
        parasitics.figures(core(), {}, MODEL)


# datasheet table

def test_the_table_names_its_command_and_holds_every_row():
    result, worst = parasitics.figures(core(), LONE, MODEL)
    reports = {corner: {"figures": result, "worst": worst} for corner in parasitics.CORNERS}
    text = parasitics.render(reports, "abc1234")
    assert text.startswith(parasitics.START) and text.rstrip().endswith(parasitics.END)
    words_only = " ".join(text.split())
    assert "make parasitics" in words_only and "abc1234" in words_only
    assert "extracted layout" in words_only.lower()
    for _, words, _, _ in parasitics.ROWS:
        assert words in text


def test_a_missing_figure_stops_the_table():
    result, worst = parasitics.figures(core(), LONE, MODEL)
    del result["cf_units"]
    reports = {corner: {"figures": result, "worst": worst} for corner in parasitics.CORNERS}
    with pytest.raises(ParasiticsError):
        parasitics.render(reports, "abc1234")
