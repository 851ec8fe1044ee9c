"""Known answers of the read-failure model."""

import math

import numpy as np
import pytest

from kumiko import model

VDD = 1.2


def grid_table(function, v_bl=np.linspace(0, 1.32, 23), v_wl=np.linspace(0, VDD, 13)):
    """Cell current on a grid, as rows of V_BL, V_WL, V_BL and the current."""
    rows = [(b, w, b, function(b, w)) for w in v_wl for b in v_bl]
    return model.CellCurrent.from_sweep(np.array(rows))


def held_word_line(length=1e-9):
    time = np.linspace(0, length, 101)
    return time, np.full_like(time, VDD)


# Bitline discharge

def test_constant_current_gives_i_t_over_c():
    print("constant 40 uA into 25 fF for 60 ps")
    current, capacitance = 40e-6, 25e-15
    cell = grid_table(lambda b, w: current if w > 0 else 0.0)
    time, word_line = held_word_line()
    split = model.bitline_split(time, word_line, cell, capacitance, VDD, [60e-12])
    assert split[0] == pytest.approx(current * 60e-12 / capacitance, rel=1e-6)


def test_current_linear_in_bitline_gives_exponential():
    print("I = g V_BL gives V_BL = V0 exp(-g t / C)")
    conductance, capacitance = 50e-6, 30e-15
    cell = grid_table(lambda b, w: conductance * b if w > 0 else 0.0)
    time, word_line = held_word_line()
    at = [100e-12, 300e-12, 700e-12]
    split = model.bitline_split(time, word_line, cell, capacitance, VDD, at)
    expected = [VDD * (1 - math.exp(-conductance * t / capacitance)) for t in at]
    assert split == pytest.approx(expected, rel=1e-4)


def test_splits_come_back_in_the_order_asked():
    cell = grid_table(lambda b, w: 40e-6 if w > 0 else 0.0)
    time, word_line = held_word_line()
    split = model.bitline_split(time, word_line, cell, 25e-15, VDD, [300e-12, 100e-12])
    assert split[0] > split[1]


def test_leakage_of_the_other_cells_adds():
    print("15 leaking cells at 1 uA each add 15 uA")
    cell = grid_table(lambda b, w: 40e-6 if w > 0 else 1e-6)
    time, word_line = held_word_line()
    split = model.bitline_split(time, word_line, cell, 25e-15, VDD, [60e-12])
    assert split[0] == pytest.approx(55e-6 * 60e-12 / 25e-15, rel=1e-6)


def test_split_outside_the_waveform_fails():
    cell = grid_table(lambda b, w: 40e-6)
    time, word_line = held_word_line(1e-9)
    with pytest.raises(model.ModelError, match="outside the word line waveform"):
        model.bitline_split(time, word_line, cell, 25e-15, VDD, [2e-9])


def test_incomplete_current_grid_fails():
    rows = np.array([(0.0, 0.0, 0.0, 0.0), (1.0, 0.0, 1.0, 1e-6), (0.0, 1.0, 0.0, 1e-6)])
    with pytest.raises(model.ModelError, match="not a full grid"):
        model.CellCurrent.from_sweep(rows)


# Probabilities

def test_gaussian_tail_at_known_z():
    assert model.gaussian_tail(0.0) == pytest.approx(0.5)
    assert model.gaussian_tail(3.0) == pytest.approx(1.349898e-3, rel=1e-5)
    assert model.gaussian_tail(6.0) == pytest.approx(9.865876e-10, rel=1e-5)


def test_upset_and_sense_failure():
    print("SNM 4 sigma above zero, split 5 sigma above the offset's mean")
    assert model.upset_probability(0.2, 0.05) == pytest.approx(3.167124e-5, rel=1e-5)
    p = model.sense_failure_probability(0.07, 0.006, -0.02, 0.008)
    assert p == pytest.approx(model.gaussian_tail(5.0), rel=1e-9)


def test_macro_fails_when_any_cell_does():
    assert model.macro_failure_probability(1e-6) == pytest.approx(1 - (1 - 1e-6) ** 256, rel=1e-9)
    assert model.cell_failure_probability(0.1, 0.2) == pytest.approx(1 - 0.9 * 0.8)


def test_mismatch_sigma_adds_in_quadrature():
    assert model.mismatch_sigma([1.0, -0.5], [3e-3, 4e-3]) == pytest.approx(math.hypot(3e-3, 2e-3))
    assert model.threshold_sigma(3.9e-3, 0.6, 0.13) == pytest.approx(3.9e-3 / math.sqrt(0.078))


def test_minimum_vdd_interpolates_log_probability_in_both_orders():
    vdd = [0.8, 0.9, 1.0]
    failure = [1e-1, 1e-5, 1e-9]
    assert model.minimum_vdd(vdd, failure) == (pytest.approx(0.85), False)
    assert model.minimum_vdd(vdd[::-1], failure[::-1]) == (pytest.approx(0.85), False)


def test_minimum_vdd_below_the_grid_is_a_bound():
    assert model.minimum_vdd([0.7, 1.0], [1e-6, 1e-9]) == (0.7, True)


def test_minimum_vdd_fails_when_the_top_fails():
    with pytest.raises(model.ModelError, match="even at"):
        model.minimum_vdd([0.7, 1.0], [0.5, 0.01])


def test_worst_error_in_both_orders():
    errors = [3.0, -7.5, 5.0]
    assert model.worst_error(errors) == -7.5
    assert model.worst_error(errors[::-1]) == -7.5
    assert model.worst_error([2.0, -1.0]) == 2.0
    assert model.worst_error([-1.0, 2.0]) == 2.0


def test_percent_error():
    assert model.percent_error(110.0, 100.0) == pytest.approx(10.0)
    with pytest.raises(model.ModelError):
        model.percent_error(1.0, 0.0)


# Block results

def test_missing_table_fails_clearly(tmp_path):
    with pytest.raises(model.ModelError, match="current: current_0.txt is missing"):
        model.read_table(tmp_path / "current_0.txt", 4, "current")


def test_garbled_table_fails_clearly(tmp_path):
    path = tmp_path / "wordline.txt"
    path.write_text("0 0 0 0\n1e-12 0.1 nonsense 0.2\n")
    with pytest.raises(model.ModelError, match="not a numeric table"):
        model.read_table(path, 4, "wordline")


def test_table_with_wrong_columns_fails(tmp_path):
    path = tmp_path / "wordline.txt"
    path.write_text("0 0\n1 1\n")
    with pytest.raises(model.ModelError, match="expected 4 columns"):
        model.read_table(path, 4, "wordline")


def test_empty_table_fails(tmp_path):
    path = tmp_path / "current_1.txt"
    path.write_text("")
    with pytest.raises(model.ModelError, match="is empty"):
        model.read_table(path, 4, "current")


def test_figures_are_read_and_a_missing_one_fails():
    log = "c_bl_ff = 3.0078e+01\nprecharge_mv = 1.2406e+03\n"
    figures = model.read_figures(log, ["c_bl_ff", "precharge_mv"], "capacitance")
    assert figures == {"c_bl_ff": pytest.approx(30.078), "precharge_mv": pytest.approx(1240.6)}
    with pytest.raises(model.ModelError, match="no wl_sae_ps in its log"):
        model.read_figures(log, ["wl_sae_ps"], "wordline")


def test_garbled_figure_fails():
    with pytest.raises(model.ModelError, match="reads"):
        model.read_figures("c_bl_ff = 3.0e+01fF\n", ["c_bl_ff"], "capacitance")
    with pytest.raises(model.ModelError, match="not finite"):
        model.read_figures("c_bl_ff = nan\n", ["c_bl_ff"], "capacitance")


NETLIST = """
.subckt kumiko_column WL0 SAE BL BLB VSS
X0 BL WL0 q0 VSS sg13_lv_nmos w=0.3u l=0.13u
Cw0 BL BLB 1.9489e-16
Cw1 WL0 VSS 0.5f
Cw2 SAE WL0 2.5e-16
.ends kumiko_column
.subckt kumiko_bitcell BL BLB WL Q QB VDD VSS
XMAXL BL WL Q VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPUL Q QB VDD VDD sg13_lv_pmos w=0.21u l=0.13u ng=1 m=1
.ends
"""


def test_node_capacitance_sums_every_capacitor_on_the_node():
    assert model.node_capacitance(NETLIST, "kumiko_column", "WL0") == pytest.approx(0.75e-15)
    assert model.node_capacitance(NETLIST, "kumiko_column", "BLB") == pytest.approx(1.9489e-16)
    assert model.node_capacitance(NETLIST, "kumiko_bitcell", "BL") == 0.0


def test_device_sizes_by_instance():
    sizes = model.device_sizes(NETLIST, "kumiko_bitcell")
    assert sizes == {"xmaxl": (pytest.approx(0.3), pytest.approx(0.13)),
                     "xmpul": (pytest.approx(0.21), pytest.approx(0.13))}
    with pytest.raises(model.ModelError, match="no MOS"):
        model.device_sizes(NETLIST, "kumiko_missing")


def test_tiny_probabilities_keep_their_size():
    print("1e-18 and 2e-18 must not round to zero")
    assert model.cell_failure_probability(1e-18, 2e-18) == pytest.approx(3e-18, rel=1e-9)
    assert model.macro_failure_probability(1e-18) == pytest.approx(256e-18, rel=1e-9)
