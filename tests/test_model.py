# ------------------------------------------------------------------ #
# test_model.py: fits and readings of the model's block runs         #
# ------------------------------------------------------------------ #
import math

import numpy as np
import pytest

from maalowpass.model import Parameters, clip, cutoff, fit_clip, fit_noise, read_columns, route_capacitance, trim_law
from maalowpass.ngspice import SimulationError, spice_number
from maalowpass.spectrum import MeasurementError


def write(path, *columns):
    np.savetxt(path, np.column_stack(columns))
    return path


# ------------------------------------------------------------------ cutoff

def butterworth_gain(frequency, cutoff_frequency, scale=1.0):
    return 20 * np.log10(scale / np.sqrt(1 + (frequency / cutoff_frequency) ** 6))


def test_cutoff_of_a_known_butterworth():
    frequency = np.logspace(6, np.log10(300e6), 241)
    assert cutoff(frequency, butterworth_gain(frequency, 50e6)) == pytest.approx(50e6, rel=2e-3)


def test_cutoff_ignores_the_passband_gain():
    frequency = np.logspace(6, np.log10(300e6), 241)
    assert cutoff(frequency, butterworth_gain(frequency, 37e6, scale=2.0)) == pytest.approx(37e6, rel=2e-3)


def test_cutoff_moves_with_a_factor_of_two():
    frequency = np.logspace(6, np.log10(300e6), 241)
    assert cutoff(frequency, butterworth_gain(frequency, 25e6)) == pytest.approx(25e6, rel=2e-3)


def test_cutoff_without_a_crossing_fails():
    frequency = np.logspace(6, 7, 50)
    with pytest.raises(MeasurementError):
        cutoff(frequency, butterworth_gain(frequency, 50e6))


def test_rising_response_has_no_cutoff():
    frequency = np.logspace(6, 8, 50)
    with pytest.raises(MeasurementError):
        cutoff(frequency, -butterworth_gain(frequency, 50e6))


# ------------------------------------------------------------------ noise fit

def test_noise_fit_recovers_white_and_flicker(tmp_path):
    frequency = np.logspace(5, 8, 61)
    white, flicker = 3.4e-23, 1.5e-17
    path = write(tmp_path / "noise.data", frequency, np.sqrt(white + flicker / frequency))
    fitted_white, fitted_flicker, error = fit_noise(path)
    assert fitted_white == pytest.approx(white, rel=1e-6)
    assert fitted_flicker == pytest.approx(flicker, rel=1e-6)
    assert error < 1e-6


def test_noise_fit_of_a_doubled_density_is_four_times_larger(tmp_path):
    frequency = np.logspace(5, 8, 61)
    path = write(tmp_path / "noise.data", frequency, 2 * np.sqrt(3.4e-23 + 1.5e-17 / frequency))
    white, flicker, _ = fit_noise(path)
    assert white == pytest.approx(4 * 3.4e-23, rel=1e-6)
    assert flicker == pytest.approx(4 * 1.5e-17, rel=1e-6)


def test_noise_that_rises_with_frequency_fails(tmp_path):
    frequency = np.logspace(5, 8, 61)
    path = write(tmp_path / "noise.data", frequency, np.sqrt(1e-30 * frequency))
    with pytest.raises(SimulationError):
        fit_noise(path)


# ------------------------------------------------------------------ clipping

def test_clipping_cell_gives_its_own_limit_and_knee(tmp_path):
    voltage = np.linspace(-1.2, 1.2, 241)
    gm, limit, knee = 314e-6, 148e-6, 5.5
    path = write(tmp_path / "transfer.data", voltage, clip(voltage, gm, limit, knee))
    fitted, fitted_knee, misfit = fit_clip(path, gm)
    assert fitted == pytest.approx(limit, rel=1e-2)
    assert fitted_knee == pytest.approx(knee, rel=1e-2)
    assert misfit < 1e-3


def test_limit_follows_a_doubled_current(tmp_path):
    voltage = np.linspace(-1.2, 1.2, 241)
    gm, limit = 314e-6, 140e-6
    path = write(tmp_path / "transfer.data", voltage, 2 * clip(voltage, gm, limit, 5.0))
    fitted, _, _ = fit_clip(path, 2 * gm)
    assert fitted == pytest.approx(2 * limit, rel=1e-2)


def test_tanh_cell_fits_a_soft_knee(tmp_path):
    voltage = np.linspace(-1.2, 1.2, 241)
    gm, limit = 314e-6, 140e-6
    path = write(tmp_path / "transfer.data", voltage, limit * np.tanh(gm * voltage / limit))
    fitted, knee, misfit = fit_clip(path, gm)
    assert knee < 3.0
    assert misfit < 0.05


def test_linear_cell_has_no_limit(tmp_path):
    voltage = np.linspace(-1.2, 1.2, 241)
    path = write(tmp_path / "transfer.data", voltage, 314e-6 * voltage)
    with pytest.raises(SimulationError):
        fit_clip(path, 314e-6)


def test_offset_of_the_transfer_is_removed(tmp_path):
    voltage = np.linspace(-1.2, 1.2, 241)
    gm, limit = 314e-6, 148e-6
    path = write(tmp_path / "transfer.data", voltage, clip(voltage, gm, limit, 5.0) + 3e-6)
    fitted, _, _ = fit_clip(path, gm)
    assert fitted == pytest.approx(limit, rel=1e-2)


# ------------------------------------------------------------------ files and numbers

MALFORMED = {
    "garbled": "1.0 2.0\nthree four\n",
    "not_finite": "".join(f"{index} {'nan' if index == 5 else index}\n" for index in range(20)),
    "one_column": "".join(f"{index}\n" for index in range(20)),
    "short": "1 2\n2 3\n3 4\n",
}


def test_malformed_files_fail(tmp_path):
    for name, text in MALFORMED.items():
        path = tmp_path / f"{name}.data"
        path.write_text(text)
        with pytest.raises(MeasurementError):
            read_columns(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_columns(tmp_path / "none.data")


def test_spice_numbers():
    assert spice_number("10Meg") == pytest.approx(10e6)
    assert spice_number("20m") == pytest.approx(0.02)
    assert spice_number("40e6") == pytest.approx(40e6)
    assert spice_number("1k") == pytest.approx(1e3)
    with pytest.raises(ValueError):
        spice_number("ten")


# ------------------------------------------------------------------ trim law and cards

def bank_values(base, unit):
    return {f"node_c_code{code}": base + code * unit for code in (0, 1, 2, 4, 8, 16)}


def test_trim_law_takes_weights_from_single_bits():
    card = trim_law(bank_values(1.29e-12, 35e-15), "node", less=150e-15)
    assert card["c0"] == pytest.approx(1.14e-12)
    for bit in range(5):
        assert card[f"weight{bit}"] == pytest.approx((1 << bit) * 35e-15)


def test_trim_law_with_a_bit_that_adds_nothing_fails():
    values = bank_values(1.29e-12, 35e-15)
    values["node_c_code4"] = values["node_c_code0"]
    with pytest.raises(SimulationError):
        trim_law(values, "node")


def test_cards_refuse_a_value_that_is_not_finite():
    parameters = Parameters(unit={"gm": float("nan")}, input={"gm": 1.0}, bank_node={"c0": 1.0},
                            bank_extra={"c0": 1.0}, wires=[{"c": 1.0}], buffer={"gain": 1.0})
    with pytest.raises(SimulationError):
        parameters.cards()


def test_cards_refuse_a_missing_block():
    with pytest.raises(SimulationError):
        Parameters(unit={"gm": 1.0}).cards()


# ------------------------------------------------------------------ routes of the drawn top
# Leaves with the schematic's ports, each carrying 1 fF on outp and 0.5 fF
# across its outputs, under a flat top that adds known routes.

LEAVES = {
    "integrator": "inp inn outp outn cmc_out cmc vcm vbn vbp vbn_b vbp_b trim4 trim3 trim2 trim1 trim0 mode vdd vss",
    "transconductor": "inp inn outp outn cmc vbn vbp vbn_b vbp_b vdd vss",
    "transconductor_input": "inp inn outp outn cmc vbn vbp vbn_b vbp_b vdd vss",
    "capacitor_bank": "outp outn trim4 trim3 trim2 trim1 trim0 mode vss",
    "bias": "vbn vbp vbn_b vbp_b vbs vcm mode vdd vss",
    "buffer": "inp inn outp outn vbs vdd vss",
}
# cells on each node's p side by their outp, and by any other port
OUTPUTS_ON_NODE = {"n1p": 4, "n2p": 3, "node3p": 2}


def leaves():
    return "".join(f".subckt {name} {ports}\nc1 outp vss 1f\nc2 outp outn 0.5f\n.ends {name}\n"
                   for name, ports in LEAVES.items())


def flat_top(routes):
    lines = [".subckt maalowpass inp inn outp outn trim4 trim3 trim2 trim1 trim0 mode vdd vss",
             "X0 vdd vbp vbn vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1"]
    for index, ((p, n), route) in enumerate(zip((("xladder_n1p", "xladder_n1n"), ("xladder_n2p", "xladder_n2n"),
                                                 ("node3p", "node3n")), routes)):
        leaf = OUTPUTS_ON_NODE[p.removeprefix("xladder_")]
        lines += [f"Cl{index}p {p} vss {leaf * 1e-15:g}", f"Cl{index}x {p} {n} {leaf * 0.5e-15:g}",
                  f"Cr{index}p {p} vss {route:g}", f"Cr{index}n {n} vss {route:g}"]
    return "\n".join([*lines, ".ends maalowpass", ""])


def test_routes_are_the_top_less_the_leaves():
    routes = [31e-15, 48e-15, 40e-15]
    found = route_capacitance(leaves() + flat_top(routes))
    assert [route["c"] for route in found] == pytest.approx(routes, abs=1e-19)


def test_schematic_top_has_no_routes():
    netlist = leaves() + ".subckt maalowpass inp inn outp outn trim4 trim3 trim2 trim1 trim0 mode vdd vss\n" \
        "xladder inp inn node3p node3n vcm vbn vbp vbn_b vbp_b trim4 trim3 trim2 trim1 trim0 mode vdd vss ladder\n" \
        ".ends maalowpass\n"
    assert [route["c"] for route in route_capacitance(netlist)] == [0.0, 0.0, 0.0]


def test_top_with_less_than_its_leaves_fails():
    with pytest.raises(SimulationError):
        route_capacitance(leaves() + flat_top([-5e-15, 48e-15, 40e-15]))


def test_top_without_a_leaf_fails():
    with pytest.raises(SimulationError):
        route_capacitance(leaves().replace("capacitor_bank", "bank") + flat_top([31e-15, 48e-15, 40e-15]))
