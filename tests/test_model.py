import copy
import json
import math
import pathlib

import numpy as np
import pytest

from frontend import model, model_bench, model_blocks
from frontend.estimate import LAW_EXPONENT, OFFSET_DB

CASES = pathlib.Path(__file__).resolve().parent / "cases"
OMEGA = 2 * math.pi * model.CENTRE_HZ
SOURCE_KELVIN = 290.0
OPEN_COIL = {"inductance_h": 1.0, "series_ohm": 0.0, "parallel_ohm": 1e15, "end_f": 0.0}


def no_caps():
    return [[0.0] * 3 for _ in range(3)]


def device(gm, gmb=0.0, gds=0.0, gamma=1.5):
    return {"id_a": 4e-3, "gm_s": gm, "gmb_s": gmb, "gds_s": gds, "gm_slope_s_per_v": 0.2,
            "gm_curvature_s_per_v2": -1.2, "capacitance_f": no_caps(),
            "drain_noise_a2_per_hz": 4 * model.BOLTZMANN * SOURCE_KELVIN * gamma * gm}


def ideal_parameters(gm1=0.02, gmb1=0.0, gm2=0.03, gds2=0.0, load_ohm=200.0):
    """A bare common-gate stage into a bare common-source stage, at 290 K.

    The input coil resonates the pad at 2.45 GHz, M1's gate is grounded, the
    middle node is shorted by its bypass, and M2 drives the load resistor alone
    through an output cap too small to load it.
    """
    tuned = {"inductance_h": 1 / (OMEGA ** 2 * model.PAD_FARADS), "series_ohm": 0.0,
             "parallel_ohm": 1e15, "end_f": 0.0}
    grounded = [1e-9, 0.0]
    return {
        "corner": "ideal",
        "temp_c": SOURCE_KELVIN - 273.15,
        "vdd_v": 1.8,
        "bias": {"vg1_v": 0.9, "s1_v": 0.03, "d1_v": 0.7, "g2_v": 1.6, "mid_v": 0.7, "d2_v": 1.77,
                 "idd_a": 4e-3},
        "m1": device(gm1, gmb1),
        "m2": device(gm2, gds=gds2),
        "coils": {"input": tuned, "interstage": dict(OPEN_COIL), "load": dict(OPEN_COIL)},
        "resistors": {"interstage": {"ohm": 1000.0, "end_f": 0.0}, "load": {"ohm": load_ohm, "end_f": 0.0},
                      "gate2": {"ohm": 10e3, "end_f": 0.0}, "output": {"ohm": 5e3, "end_f": 0.0},
                      "gate1_drawn": {"ohm": 1e-6, "end_f": 0.0}, "gate2_drawn": {"ohm": 1e-6, "end_f": 0.0}},
        "capacitors": {"bypass_f": 1e-3, "coupling_f": 1e-12, "output_f": 1e-21},
        "networks": {"gate1_ohm": grounded, "gate2_bias_ohm": [500.0, 0.0],
                     "injector_rfin_s": [0.0, 0.0], "injector_rfout_s": [0.0, 0.0]},
        "linearity": {"difference_hz": 20e6, "double_hz": 4.9e9, "gate1_difference_ohm": grounded,
                      "gate1_double_ohm": grounded, "gate2_bias_difference_ohm": [500.0, 0.0],
                      "gate2_bias_double_ohm": [500.0, 0.0]},
        "divider": {"b1_f": 435e-15, "oxide_f": 907e-15, "junction_f": 547e-15, "b2_f": 218e-15,
                    "din_f": 368e-15},
        "detector": {"law_exponent": LAW_EXPONENT, "conversion_gain": 30.0, "low_din_v": 0.010,
                     "high_din_v": 0.01413, "low_reading_v": 4e-3, "high_reading_v": 8e-3, "offset_v": 0.0},
    }


# passives

def test_lossless_tank_at_resonance_is_open():
    inductance, capacitance = 13.3e-9, 1 / (OMEGA ** 2 * 13.3e-9)
    coil = {"inductance_h": inductance, "series_ohm": 0.0, "parallel_ohm": 1e18, "end_f": 0.0}
    admittance = model.tank_admittance(OMEGA, coil, math.inf, capacitance)
    assert abs(admittance) < 1e-12
    assert model.resonance_hz(inductance, capacitance) == pytest.approx(model.CENTRE_HZ, rel=1e-9)


def test_loaded_tank_at_resonance_is_its_resistor():
    inductance = 12e-9
    capacitance = 1 / (OMEGA ** 2 * inductance)
    coil = {"inductance_h": inductance, "series_ohm": 0.0, "parallel_ohm": 1e18, "end_f": 0.0}
    impedance = 1 / model.tank_admittance(OMEGA, coil, 700.0, capacitance)
    assert impedance == pytest.approx(700.0, rel=1e-6)
    detuned = 1 / model.tank_admittance(1.1 * OMEGA, coil, 700.0, capacitance)
    assert abs(detuned) < 0.85 * 700.0


def test_coil_split_loss_gives_its_q():
    # the coil's own construction: Rs = wL/20 and Rp = (10 + sqrt(101)) wL give Q = 10
    reactance = OMEGA * 8.9e-9
    coil = {"inductance_h": 8.9e-9, "series_ohm": reactance / 20, "parallel_ohm": (10 + math.sqrt(101)) * reactance,
            "end_f": 0.0}
    assert model.coil_q(OMEGA, coil) == pytest.approx(10.0, rel=1e-9)


def test_coil_q_law_passes_its_three_points():
    assert model.coil_q_law(-20) == pytest.approx(11.5)
    assert model.coil_q_law(27) == pytest.approx(10.0)
    assert model.coil_q_law(120) == pytest.approx(7.0)
    assert 7.0 < model.coil_q_law(80) < 10.0


# common-gate input and noise

def test_common_gate_at_gm_rs_of_one_is_matched():
    s = model.s_parameters(OMEGA, ideal_parameters(gm1=0.02))
    assert abs(s[0, 0]) < 1e-6


def test_common_gate_at_twice_the_match_reflects_a_third():
    s = model.s_parameters(OMEGA, ideal_parameters(gm1=0.04))
    assert s[0, 0] == pytest.approx(-1 / 3, abs=1e-6)


def test_body_transconductance_counts_in_the_match():
    s = model.s_parameters(OMEGA, ideal_parameters(gm1=0.015, gmb1=0.005))
    assert abs(s[0, 0]) < 1e-6


@pytest.mark.parametrize("gm, expected", [(0.02, 1.5), (0.04, 0.75)])
def test_common_gate_noise_factor(gm, expected):
    terms = model.noise_terms(OMEGA, ideal_parameters(gm1=gm))
    assert terms["M1 channel"] == pytest.approx(expected, rel=1e-6)
    assert model.common_gate_noise_factor(1.5, gm, 0.0, 50.0) - 1 == pytest.approx(expected)


def test_body_transconductance_lowers_the_channel_share():
    terms = model.noise_terms(OMEGA, ideal_parameters(gm1=0.015, gmb1=0.005))
    assert terms["M1 channel"] == pytest.approx(1.5 * 0.015 / (0.02 ** 2 * 50), rel=1e-6)


def test_noise_factor_adds_its_terms():
    parameters = ideal_parameters()
    terms = model.noise_terms(OMEGA, parameters)
    assert model.noise_factor(OMEGA, parameters) == pytest.approx(1 + sum(terms.values()))
    assert terms["interstage resistor"] > 0


@pytest.mark.parametrize("ohms", [2.0, 6.0])
def test_gate_resistance_of_a_common_gate_adds_its_ratio_to_the_source(ohms):
    # a gate noise voltage acts on M1 exactly as the source's own EMF does
    parameters = ideal_parameters()
    parameters["resistors"]["gate1_drawn"]["ohm"] = ohms
    terms = model.noise_terms(OMEGA, parameters)
    assert terms["M1 gate resistance"] == pytest.approx(ohms / 50.0, rel=1e-3)
    assert terms["M2 gate resistance"] < 1e-6


def test_gamma_from_the_drain_noise():
    assert model.gamma(device(0.04, gamma=1.84), SOURCE_KELVIN - 273.15) == pytest.approx(1.84)


# common-source stage

@pytest.mark.parametrize("gds", [0.0, 1e-3])
def test_common_source_gain_is_gm_times_its_load(gds):
    parameters = ideal_parameters(gm2=0.03, gds2=gds, load_ohm=200.0)
    equations, voltages = model.port_voltages(OMEGA, parameters)
    node = equations.index
    drive = voltages[:, 0]
    gain = drive[node["d2"]] / (drive[node["g2"]] - drive[node["mid"]])
    assert gain == pytest.approx(-0.03 / (1 / 200.0 + gds), rel=1e-6)


def test_input_admittance_terms_add_up_to_s11():
    parameters = ideal_parameters(gm1=0.03)
    parameters["m1"]["gds_s"] = 1e-3
    parameters["m1"]["capacitance_f"] = [[40e-15, -90e-15, 25e-15], [-45e-15, 260e-15, -170e-15],
                                        [-40e-15, -120e-15, 320e-15]]
    s11 = model.s_parameters(OMEGA, parameters)[0, 0]
    total = sum(model.input_admittance_terms(OMEGA, parameters).values())
    assert total == pytest.approx(model.input_admittance(s11), rel=1e-9)


def test_mim_reactance_sets_a_degenerated_gain():
    # a 21 ohm bypass under M2 lowers its gm to gm / (1 + gm Z)
    parameters = ideal_parameters(gm2=0.04)
    parameters["capacitors"]["bypass_f"] = 1 / (OMEGA * 21.0)
    parameters["resistors"]["interstage"]["ohm"] = 1e12
    equations, voltages = model.port_voltages(OMEGA, parameters)
    node = equations.index
    drive = voltages[:, 0]
    current = -drive[node["d2"]] / 200.0
    degenerated = current / drive[node["g2"]]
    assert degenerated == pytest.approx(0.04 / (1 + 0.04 / (1j * OMEGA * parameters["capacitors"]["bypass_f"])),
                                        rel=1e-3)


# linearity

def two_tone_im3(coefficients, amplitude, feedback_ohm=0.0, steps=4096):
    """Fundamental and IM3 current amplitudes of i = f(v), v = v_in - R i, in the time domain."""
    a1, a2, a3 = coefficients
    time = np.arange(steps) / steps
    drive = amplitude * (np.cos(2 * math.pi * 7 * time) + np.cos(2 * math.pi * 8 * time))
    voltage = drive.copy()
    for _ in range(200):
        current = a1 * voltage + a2 * voltage ** 2 + a3 * voltage ** 3
        voltage = drive - feedback_ohm * current
    current = a1 * voltage + a2 * voltage ** 2 + a3 * voltage ** 3
    spectrum = np.fft.rfft(current) * 2 / steps
    return abs(spectrum[7]), abs(spectrum[6])


def test_intercept_of_a_cubic():
    a1, a3 = 0.04, -0.2
    fundamental, im3 = two_tone_im3((a1, 0.0, a3), 1e-3)
    measured = 1e-3 * math.sqrt(fundamental / im3)
    assert model.intercept_amplitude(a1, a3) == pytest.approx(measured, rel=1e-3)


def test_second_order_interaction_through_a_source_resistor():
    a1, a2, a3, resistor = 0.04, 0.1, -0.2, 10.0
    amplitude = 1e-3
    fundamental, im3 = two_tone_im3((a1, a2, a3), amplitude, resistor)
    # the drive seen at the device is the loop's share of the input
    loop = 1 + a1 * resistor
    feedback = resistor / loop
    coefficient = model.interaction_coefficient(a2, a3, feedback, feedback)
    # IM3 current of e, itself divided by the loop, against the fundamental a1 v / loop
    expected = 0.75 * abs(coefficient) * (amplitude / loop) ** 3 / loop
    assert im3 == pytest.approx(expected, rel=2e-2)
    assert fundamental == pytest.approx(a1 * amplitude / loop, rel=1e-3)


def test_available_power_of_the_linearity_tones():
    assert model.available_dbm(35.57e-3) == pytest.approx(-25.0, abs=0.01)


def test_feedback_impedance_of_a_grounded_source():
    # with the middle node shorted, M2's VGS does not move with its own channel current
    parameters = ideal_parameters()
    assert abs(model.feedback_impedance(OMEGA, parameters, "m2")) < 1e-3


# detector and estimate

def test_detector_reading_is_a_power_law():
    detector = {"conversion_gain": 30.0, "law_exponent": 2.0}
    assert model.detector_reading(0.01, detector) == pytest.approx(3e-3)
    assert model.detector_reading(0.02, detector) == pytest.approx(12e-3)


def test_all_oxide_divider_gives_the_full_spread():
    divider = {"b1_f": 1e-20, "oxide_f": 1.27e-12, "junction_f": 0.0, "b2_f": 1e-20, "din_f": 1e-12}
    assert model.oxide_term_db(divider) == pytest.approx(20 * math.log10(1.036), rel=1e-6)


def test_half_oxide_divider_gives_about_half():
    divider = {"b1_f": 1e-20, "oxide_f": 0.635e-12, "junction_f": 0.635e-12, "b2_f": 1e-20, "din_f": 1e-12}
    assert model.oxide_term_db(divider) == pytest.approx(20 * math.log10(1.018), rel=1e-6)


def test_gain_estimate_from_two_readings():
    assert model.gain_estimate_db(5e-3, 5e-3) == pytest.approx(OFFSET_DB)
    assert model.gain_estimate_db(50e-3, 5e-3, offset_db=13.0, law_exponent=2.0) == pytest.approx(23.0)
    with pytest.raises(model.ModelError):
        model.gain_estimate_db(-1e-3, 5e-3)


def test_estimate_error_is_zero_with_the_tester_law():
    detector = ideal_parameters()["detector"]
    assert model.estimate_error_db(15.4, detector) == pytest.approx(0.0, abs=1e-9)


def test_positive_offset_pulls_a_high_gain_estimate_down():
    detector = ideal_parameters()["detector"]
    assert model.estimate_error_db(18.0, detector, offset_v=1e-3) < -0.1
    assert model.estimate_error_db(9.0, detector, offset_v=1e-3) > 0.1


# parameter file

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    model.save_parameters(ideal_parameters(), path)
    assert model.load_parameters(path)["m1"]["gm_s"] == pytest.approx(0.02)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load_parameters(tmp_path / "absent.json")


def test_garbled_parameter_file_fails():
    with pytest.raises(model.ModelError):
        model.load_parameters(CASES / "model_parameters_garbled.json")


@pytest.mark.parametrize("group, key", [("m1", "gds_s"), ("coils", "load"), ("detector", "law_exponent"),
                                        (None, "temp_c")])
def test_missing_parameter_fails(tmp_path, group, key):
    parameters = copy.deepcopy(ideal_parameters())
    del (parameters[group] if group else parameters)[key]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters))
    with pytest.raises(model.ModelError):
        model.load_parameters(path)


@pytest.mark.parametrize("value", ["0.04", None, float("nan"), [0.04], True])
def test_a_value_that_is_not_a_number_fails(value):
    parameters = ideal_parameters()
    parameters["m2"]["gm_s"] = value
    with pytest.raises(model.ModelError):
        model.check_parameters(parameters)


def test_a_capacitance_matrix_of_the_wrong_shape_fails():
    parameters = ideal_parameters()
    parameters["m1"]["capacitance_f"] = [[0.0, 0.0], [0.0, 0.0]]
    with pytest.raises(model.ModelError):
        model.check_parameters(parameters)


# block records

def test_local_derivatives_of_a_cubic():
    voltage = np.arange(0.84, 0.9605, 1e-3)
    offset = voltage - 0.9
    current = 4e-3 + 0.04 * offset + 0.1 * offset ** 2 - 0.2 * offset ** 3
    slope, second, third = model_blocks.local_derivatives(voltage, current, 0.9)
    assert slope == pytest.approx(0.04, rel=1e-6)
    assert second == pytest.approx(0.2, rel=1e-6)
    assert third == pytest.approx(-1.2, rel=1e-6)


def test_a_sweep_short_of_the_span_fails():
    voltage = np.arange(0.88, 0.92, 1e-3)
    with pytest.raises(model.SpiceDataError):
        model_blocks.local_derivatives(voltage, voltage * 0.04, 0.9)


def write_detector_record(path, amplitude, reading, drift=0.0):
    step = 5e-12
    time = np.arange(0, 200e-9 + step / 2, step)
    din = 0.72 + amplitude * np.sin(2 * math.pi * model_blocks.FREQUENCY_HZ * time)
    level = reading * (1 + drift * time / 200e-9)
    level[0] = 0.0
    rows = np.column_stack([time, din, din, 0.34 + level, np.full_like(time, 0.34)])
    header = "time v(tone) v(din) v(det) v(detref)"
    np.savetxt(path, rows, header=header, comments="")


def test_detector_law_from_two_levels(tmp_path):
    exponent, gain = 1.9, 30.0
    for name, amplitude in (("low", 0.010), ("high", 0.0141)):
        write_detector_record(tmp_path / f"detector_{name}.txt", amplitude, gain * amplitude ** exponent)
    detector = model_blocks.detector(str(tmp_path))
    assert detector["law_exponent"] == pytest.approx(exponent, rel=1e-3)
    assert detector["conversion_gain"] == pytest.approx(gain, rel=1e-2)


def test_a_drifting_reading_fails(tmp_path):
    write_detector_record(tmp_path / "detector_low.txt", 0.010, 4e-3, drift=0.2)
    with pytest.raises(model.SpiceDataError):
        model_blocks.detector_level(str(tmp_path / "detector_low.txt"))


def test_tone_phasor_sees_the_din_amplitude(tmp_path):
    write_detector_record(tmp_path / "detector_low.txt", 0.010, 4e-3)
    assert model_blocks.detector_level(str(tmp_path / "detector_low.txt"))["amplitude"] == pytest.approx(0.010, rel=1e-3)


# model bench decks

def test_deck_takes_the_corner_header_and_netlist(tmp_path):
    deck = tmp_path / "benches" / "deck.sp"
    deck.parent.mkdir()
    deck.write_text("* title\n.include benches/top.inc\nv1 a 0 1\n.end\n")
    text = model_bench.deck_text("benches/deck.sp", "/run/header.spice", "/run/cells.spice", str(tmp_path))
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert "benches/top.inc" not in text
    assert any(line.endswith("circuits/lna_core.spice") for line in lines)


def test_deck_without_its_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\nv1 a 0 1\n.end\n")
    with pytest.raises(model.SpiceDataError):
        model_bench.deck_text("deck.sp", "h", "n", str(tmp_path))


def test_passive_fixtures_copy_the_core_geometry():
    core = ("* lna_core\nxl_in rfin vss vss coil ind=8.9n\nxl_mid d1 mid vss coil ind=13.3n\n"
            "xl_load vdd d2 vss coil ind=12n\nxr_mid d1 mid vss sky130_fd_pr__res_high_po w=1.41 l=30\n"
            "xr_load vdd d2 vss sky130_fd_pr__res_high_po w=30 l=3.8\n"
            "xr_g2 vg2 g2 vss sky130_fd_pr__res_high_po w=0.69 l=20.3\n"
            "xr_out rfout vss vss sky130_fd_pr__res_high_po w=1 l=15\n"
            "xc_mid mid vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39\n"
            "xc_couple d1 g2 sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6\n"
            "xc_out d2 rfout sky130_fd_pr__cap_mim_m3_1 w=70 l=70\n"
            "xc_g1 vg1 vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40\n")
    lines = model_bench.passive_fixtures(core).splitlines()
    assert "xr_mid r_mid_a r_mid_b 0 sky130_fd_pr__res_high_po w=1.41 l=30" in lines
    assert "xc_mid c_mid_a c_mid_b 0 coil ind=13.3n" in lines
    assert "xf_cg1 f_vg1 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40" in lines
    with pytest.raises(model.SpiceDataError):
        model_bench.passive_fixtures(core.replace("xc_g1", "xc_gate"))


def test_drawn_gate_resistors_are_read_from_the_core():
    core = "* lna_core\nrgate1 vg1 gate1 2.06\nrgate2 g2 gate2 3.5\n"
    entries = model_bench.drawn_gate_resistors(core)
    assert entries["gate1_drawn"]["ohm"] == pytest.approx(2.06)
    assert entries["gate2_drawn"]["ohm"] == pytest.approx(3.5)


@pytest.mark.parametrize("core", ["rgate1 vg1 gate1 2.06\n", "rgate1 vg1 gate1 2.06\nrgate2 g2 gate2 two\n",
                                  "rgate1 vg1 gate1 2.06\nrgate2 g2 gate2\n",
                                  "rgate1 vg1 gate1 2.06\nrgate2 g2 gate2 -1\n"])
def test_a_missing_or_garbled_gate_resistor_fails(core):
    with pytest.raises(model.SpiceDataError):
        model_bench.drawn_gate_resistors(core)
