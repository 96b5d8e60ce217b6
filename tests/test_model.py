"""Model bench tests"""

import numpy as np
import pytest

from measure import model
from measure.waves import MeasureError

LIBRARIES = "/pdk/ihp-sg13g2/libs.tech/ngspice/models"
HEADER = (f"* slow\n"
          f".lib {LIBRARIES}/cornerMOSlv.lib mos_ss\n"
          f".lib {LIBRARIES}/cornerMOShv.lib mos_ss\n"
          f".lib {LIBRARIES}/cornerRES.lib res_wcs\n"
          f".lib {LIBRARIES}/cornerCAP.lib cap_wcs\n"
          f".lib {LIBRARIES}/cornerHBT.lib hbt_wcs\n"
          f".lib {LIBRARIES}/cornerDIO.lib dio_ss\n"
          f".include {LIBRARIES}/sg13g2_bondpad.lib\n"
          f".option seed=1 \n"
          f".temp -40\n"
          f".param vdd=2.2\n"
          f".param vddl=1.08\n")


def write_table(path, columns):
    """Write columns as ngspice's wrdata does with wr_vecnames and wr_singlescale."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


# Corner header

def test_header_at_other_temperature():
    header = model.header_at(HEADER, temperature=85)
    assert header.splitlines() == HEADER.replace(".temp -40", ".temp 85").splitlines()
    assert header.endswith("\n")


def test_header_with_mismatch_seed():
    lines = model.header_at(HEADER, seed=13).splitlines()
    assert f".lib {LIBRARIES}/cornerMOSlv.lib mos_ss_mismatch" in lines
    assert f".lib {LIBRARIES}/cornerMOShv.lib mos_ss_mismatch" in lines
    assert f".lib {LIBRARIES}/cornerRES.lib res_wcs_mismatch" in lines
    assert f".lib {LIBRARIES}/cornerCAP.lib cap_wcs_mismatch" in lines
    assert f".lib {LIBRARIES}/cornerHBT.lib hbt_wcs_mismatch" in lines

    # Keep the diode library, which has no mismatch section
    assert f".lib {LIBRARIES}/cornerDIO.lib dio_ss" in lines
    assert [line for line in lines if line.startswith(".option seed")] == [".option seed=13"]
    assert ".temp -40" in lines


def test_header_seed_added_once_and_mismatch_not_doubled():
    text = f".lib {LIBRARIES}/cornerMOSlv.lib mos_tt_mismatch\n.temp 27\n"
    lines = model.header_at(text, temperature=-40, seed=11).splitlines()
    assert lines == [f".lib {LIBRARIES}/cornerMOSlv.lib mos_tt_mismatch", ".temp -40", ".option seed=11"]


def test_header_without_temperature_line_is_set_or_fails():
    text = f".lib {LIBRARIES}/cornerMOSlv.lib mos_tt\n"
    try:
        header = model.header_at(text, temperature=85)
    except MeasureError:
        return
    assert ".temp 85" in header.splitlines()


def test_header_without_mismatch_library_fails():
    with pytest.raises(MeasureError):
        model.header_at(f".lib {LIBRARIES}/cornerDIO.lib dio_tt\n.temp 27\n", seed=11)


# Deck editing

def test_flatten_inlines_each_include_relative_to_its_file(tmp_path):
    (tmp_path / "parts").mkdir()
    (tmp_path / "top.sp").write_text("* top\n.include parts/middle.inc\nR1 a b $ROOT/x\n.end\n")
    (tmp_path / "parts" / "middle.inc").write_text("* middle\n.INCLUDE ../leaf.inc\nC1 a 0 1p\n")
    (tmp_path / "leaf.inc").write_text("* leaf $ROOT\n")
    deck = model.flatten(tmp_path / "top.sp", {"$ROOT": "project"})
    assert deck.splitlines() == ["* top", "* middle", "* leaf project", "C1 a 0 1p", "R1 a b project/x", ".end"]


def test_flatten_fails_on_missing_or_circular_include(tmp_path):
    (tmp_path / "top.sp").write_text(".include absent.inc\n")
    with pytest.raises(MeasureError):
        model.flatten(tmp_path / "top.sp")
    (tmp_path / "a.inc").write_text(".include b.inc\n")
    (tmp_path / "b.inc").write_text(".include a.inc\n")
    with pytest.raises(MeasureError):
        model.flatten(tmp_path / "a.inc")
    with pytest.raises(MeasureError):
        model.flatten(tmp_path / "absent.sp")


def test_replace_parameter_sets_one_name_only():
    deck = ".param tstart=1u\n.param tstop={tstart + 62u}\n.param tstop_extra=3u\nR1 a b 1k\n"
    edited = model.replace_parameter(deck, "tstop", "{tstart + 64u}")
    assert edited == ".param tstart=1u\n.param tstop={tstart + 64u}\n.param tstop_extra=3u\nR1 a b 1k\n"
    with pytest.raises(MeasureError):
        model.replace_parameter(deck, "sel_last", "0")


def test_replace_parameter_keeps_others_on_its_line():
    edited = model.replace_parameter(".param tstart=30u tstep=4u\n", "tstart", "10u")
    assert edited == ".param tstart=10u tstep=4u\n"


def test_bit_sources_hold_code_least_bit_first():
    lines = model.bit_sources(37, True, 1.2).splitlines()
    assert lines == ["Vcode0 code0_source 0 1.2", "Vcode1 code1_source 0 0", "Vcode2 code2_source 0 1.2",
                     "Vcode3 code3_source 0 0", "Vcode4 code4_source 0 0", "Vcode5 code5_source 0 1.2",
                     "Vround round_source 0 1.2"]
    levels = [float(line.split()[3]) for line in model.bit_sources(26, False, 1.08).splitlines()]
    assert levels == [0, 1.08, 0, 1.08, 1.08, 0, 0]


# Parameter fits

def sweep(copy_gain=lambda code: 0.02 + 0.0005 * (code - 31.5), anchor=20):
    """Return a linear sweep scaled so the copy meets 10 uA exactly at the anchor code."""
    codes = np.arange(64, dtype=float)
    outputs = 1 + 0.0146 * (codes - 31.5)
    copies = outputs * (1 + copy_gain(codes))
    scale = 10e-6 / copies[anchor]
    return codes, outputs * scale, copies * scale, scale


def test_fit_transfer_of_linear_sweep():
    codes, outputs, copies, scale = sweep()
    fit = model.fit_transfer(codes, outputs, copies)
    assert fit["mid_current"] * 1e6 == pytest.approx(scale * 1e6, rel=1e-9)
    assert fit["trim_step"] == pytest.approx(0.0146, rel=1e-9)

    # Read the gain where the copy, not the output, meets the target
    assert fit["copy_gain"] == pytest.approx(0.02 + 0.0005 * (20 - 31.5), rel=1e-9)


def test_fit_transfer_at_another_target():
    codes, outputs, copies, _ = sweep()
    fit = model.fit_transfer(codes, outputs, copies, target=copies[50])
    assert fit["copy_gain"] == pytest.approx(0.02 + 0.0005 * (50 - 31.5), rel=1e-9)


def test_fit_transfer_fails_on_bad_sweep():
    codes, outputs, copies, _ = sweep()
    with pytest.raises(MeasureError):
        model.fit_transfer(codes[:1], outputs[:1], copies[:1])
    with pytest.raises(MeasureError):
        model.fit_transfer(codes, outputs[:-1], copies)
    with pytest.raises(MeasureError):
        model.fit_transfer(codes, -outputs, copies)
    with pytest.raises(MeasureError):
        model.fit_transfer(codes, outputs, copies[::-1])


@pytest.mark.parametrize("order", [1, -1])
def test_fit_temperature_slope(order):
    slope = 200e-6
    temperatures = [-40.0, 85.0][::order]
    currents = [11.5e-6 * (1 + slope * (-40 - 27)), 11.5e-6 * (1 + slope * (85 - 27))][::order]
    assert model.fit_temperature(temperatures, currents, 11.5e-6) == pytest.approx(slope, rel=1e-9)
    assert model.fit_temperature(temperatures, currents[::-1], 11.5e-6) == pytest.approx(-slope, rel=1e-9)


def test_fit_temperature_fails_on_bad_input():
    with pytest.raises(MeasureError):
        model.fit_temperature([27.0, 27.0], [10e-6, 11e-6], 10e-6)
    with pytest.raises(MeasureError):
        model.fit_temperature([-40.0], [10e-6], 10e-6)
    with pytest.raises(MeasureError):
        model.fit_temperature([-40.0, 85.0], [10e-6, 11e-6], 0.0)


def test_fit_spread_of_known_deviations():
    spread, gain = 0.01, 0.03
    samples = []
    for mean, copy_draw in ((10e-6, 0.02), (12e-6, -0.02), (8e-6, 0.0)):
        outputs = [mean * (1 + spread * sign) for sign in (1, -1, 1, -1, 1, -1)]
        samples.append(outputs + [mean * (1 + gain + copy_draw)])

    # Each row loses one degree of freedom to its own mean
    output_sigma, copy_sigma = model.fit_spread(samples)
    assert output_sigma == pytest.approx(spread * np.sqrt(6 / 5), rel=1e-9)
    assert copy_sigma == pytest.approx(0.02, rel=1e-9)


def test_fit_spread_fails_on_short_or_wrong_rows():
    row = [10e-6] * 6 + [10.3e-6]
    with pytest.raises(MeasureError):
        model.fit_spread([row, row])
    with pytest.raises(MeasureError):
        model.fit_spread([row[:-1]] * 3)
    with pytest.raises(MeasureError):
        model.fit_spread(row)


# Figures

def test_drift_of_linear_current():
    temperatures = np.arange(-40.0, 90.0, 5.0)
    currents = -10e-6 * (1 + 50e-6 * (temperatures - 27))
    assert model.drift_ppm_per_c(temperatures, currents) == pytest.approx(50, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_against_current_at_27c(sign):
    temperatures = np.arange(-40.0, 90.0, 5.0)
    currents = 10e-6 * (1 + sign * 1e-6 * (temperatures - 27) ** 2)

    # Take the box from -40 C to the grid point nearest 27 C, against the current interpolated at 27 C
    reference = 1 + sign * 1e-6 * (4 + 0.4 * (9 - 4))
    expected = (67 ** 2 - 2 ** 2) * 1e-6 / reference / 125 * 1e6
    assert model.drift_ppm_per_c(temperatures, currents) == pytest.approx(expected, rel=1e-9)


def test_drift_fails_on_short_or_reversed_sweep():
    with pytest.raises(MeasureError):
        model.drift_ppm_per_c([27.0], [10e-6])
    with pytest.raises(MeasureError):
        model.drift_ppm_per_c([30.0, 85.0], [10e-6, 10.1e-6])
    with pytest.raises(MeasureError):
        model.drift_ppm_per_c([85.0, -40.0], [10.1e-6, 10e-6])
    with pytest.raises(MeasureError):
        model.drift_ppm_per_c([-40.0, 27.0, 85.0], [10e-6, 10e-6])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_output_in_either_place(order):
    assert model.worst_output([10.2e-6, 9.7e-6, 10.1e-6, 10.0e-6][::order]) == pytest.approx(9.7e-6)
    assert model.worst_output([9.8e-6, 10.4e-6, 10.1e-6, 9.9e-6][::order]) == pytest.approx(10.4e-6)
    assert model.worst_output([11.5e-6, 11.8e-6][::order], target=12e-6) == pytest.approx(11.5e-6)


def test_worst_output_of_nothing_fails():
    with pytest.raises((MeasureError, ValueError)):
        model.worst_output([])


@pytest.mark.parametrize("order", [1, -1])
def test_agreement_against_transistors(order):
    transistors = np.array([10.0e-6, 9.0e-6, 10.0e-6, 10.0e-6])[::order]
    models = np.array([10.1e-6, 9.45e-6, 9.8e-6, 10.0e-6])[::order]
    assert model.agreement_pct(models, transistors) == pytest.approx(5.0, rel=1e-9)

    # Divide by the transistors, not the model
    assert model.agreement_pct([11e-6], [10e-6]) == pytest.approx(10.0, rel=1e-9)


def test_agreement_fails_on_bad_outputs():
    with pytest.raises(MeasureError):
        model.agreement_pct([10e-6] * 6, [10e-6] * 5)
    with pytest.raises(MeasureError):
        model.agreement_pct([], [])
    with pytest.raises(MeasureError):
        model.agreement_pct([10e-6, 10e-6], [10e-6, 0.0])


# Calibration table

def calibration_table(path, code, currents, done=40e-6, stop=60e-6):
    time = np.linspace(0, stop, int(round(stop / 10e-9)) + 1)
    after = time > done
    columns = {"time": time, "v(vddl)": np.full_like(time, 1.2), "v(done)": np.where(after, 1.2, 0.0)}

    # Hold mid-scale while searching, then the found code
    words = np.where(after, code, 32)
    for index in range(6):
        columns[f"v(code{index})"] = np.where((words >> index) & 1, 1.2, 0.0)

    # Step the first output half way through the window, the run's last 2 us
    for index, current in enumerate(currents):
        late = current + (0.2e-6 if index == 0 else 0.0)
        columns[f"i(vout{index})"] = -np.where(time > stop - 1e-6, late, np.where(after, current, 12e-6))
    write_table(path, columns)


def test_calibration_result(tmp_path):
    currents = [10.2e-6, 9.9e-6, 10.1e-6, 9.7e-6, 10.0e-6, 10.05e-6]
    calibration_table(tmp_path / "system.txt", 37, currents)
    code, found = model.calibration_result(tmp_path / "system.txt")
    assert code == 37
    expected = [currents[0] + 0.1e-6] + currents[1:]
    assert found == pytest.approx(expected, rel=1e-3)


def test_calibration_result_fails_without_done(tmp_path):
    path = tmp_path / "system.txt"
    with pytest.raises(MeasureError):
        model.calibration_result(path)
    calibration_table(path, 37, [10e-6] * 6, done=80e-6)
    with pytest.raises(MeasureError):
        model.calibration_result(path)

    # Stop the run before the calibrated window ends
    calibration_table(path, 37, [10e-6] * 6, done=40e-6, stop=46e-6)
    with pytest.raises(MeasureError):
        model.calibration_result(path)
    path.write_text("time v(done)\n0 0\n1e-6 garbled\n2e-6 1.2\n")
    with pytest.raises(MeasureError):
        model.calibration_result(path)


# Signoff corner

SIGNOFF = {"SIGNOFF_CORNER": "slow", "SIGNOFF_TEMP": "-40", "SIGNOFF_VDD": "2.2", "SIGNOFF_VDDL": "1.08",
           "SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/netlists/originbias.spice",
           "SIGNOFF_DIR": "/run"}


def test_corner_from_environment(monkeypatch):
    for name, value in SIGNOFF.items():
        monkeypatch.setenv(name, value)
    corner = model.corner_from_environment()
    assert corner["name"] == "slow"
    assert corner["temperature"] == -40.0
    assert corner["vdd"] == 2.2 and corner["vddl"] == 1.08
    assert str(corner["header"]) == "/run/header.spice"
    assert str(corner["netlist"]) == "/run/netlists/originbias.spice"
    assert str(corner["folder"]) == "/run"


@pytest.mark.parametrize("name", sorted(SIGNOFF))
def test_corner_without_a_variable_fails(monkeypatch, name):
    for other, value in SIGNOFF.items():
        monkeypatch.setenv(other, value)
    monkeypatch.delenv(name)
    with pytest.raises(MeasureError, match=name):
        model.corner_from_environment()


def test_corner_with_garbled_number_fails(monkeypatch):
    for name, value in SIGNOFF.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_VDD", "high")
    with pytest.raises((MeasureError, ValueError)):
        model.corner_from_environment()
