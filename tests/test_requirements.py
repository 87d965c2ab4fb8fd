import math
import re
import subprocess
import sys
import tomllib

import pytest

from bakgain import requirements
from bakgain.requirements import RequirementError
from conftest import ROOT

SPECS = ROOT / "specs"
ADC10 = SPECS / "adc10.toml"


def write(tmp_path, text, name="spec.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def change(key, value, text=None):
    """The 10-bit specification with one value replaced."""
    text = text or ADC10.read_text()
    changed, count = re.subn(rf"(?m)^{key} = .*$", f"{key} = {value}", text)
    assert count == 1, key
    return changed


def spec_with(tmp_path, key, value):
    return requirements.load(write(tmp_path, change(key, value)))


# HAND CALCULATIONS
def test_sampling_capacitance_by_hand():
    # 2 x 1.381e-23 J/K x 358.15 K / (0.4 mV)^2 = 61.8 fF a side, 30.9 fF a unit
    result = requirements.solve(requirements.load(ADC10))
    assert result.sampling_capacitance == pytest.approx(61.8e-15, rel=2e-3)
    assert result.noise_unit == pytest.approx(30.9e-15, rel=2e-3)
    assert result.sampling_condition.temp == 85


def test_dc_gain_by_hand():
    # 2^9 / 0.41 = 1248.8, 61.93 dB
    result = requirements.solve(requirements.load(ADC10))
    assert result.dc_gain == pytest.approx(1248.8, rel=1e-4)
    assert result.dc_gain_db == pytest.approx(61.93, abs=0.01)


def test_thesis_twelve_bit_gain():
    # The thesis states 72 dB and 74 dB for 12 bits (Section 5.4.2). We follow its derivation of
    # Section 4.3.3 with beta = 1/2, which gives 72 dB. The same formula gives 74 dB at beta = 0.41.
    ideal = 20 * math.log10(requirements.dc_gain(12, 0.5))
    assert ideal == pytest.approx(72.25, abs=0.01)
    assert round(ideal) == 72
    assert round(20 * math.log10(requirements.dc_gain(12, 0.41))) == 74

    # Its op-amp gives 77 dB at typical (the thesis, Abstract), 4.8 dB above the requirement,
    # and falls short at its worst corners (69 dB and 66 dB, Section 5.4.2), as the thesis says.
    assert 77 - ideal == pytest.approx(4.75, abs=0.01)
    assert 69 < ideal and 66 < ideal


def test_settling_by_hand():
    # x = 2 / (0.41 x 17) = 0.28694 V
    # slewing (0.5 - 0.28694) / 0.28694 = 0.74252 tau, linear ln(0.28694 / 0.5 mV) = 6.35242 tau
    # tau = 40 ns / 7.09494 = 5.6378 ns, bandwidth 28.23 MHz, GBW 68.85 MHz, SR 50.90 V/us
    result = requirements.solve(requirements.load(ADC10))
    assert result.knee == pytest.approx(0.28694, rel=1e-4)
    assert result.time_constant == pytest.approx(5.6378e-9, rel=1e-4)
    assert result.closed_loop_bandwidth == pytest.approx(28.23e6, rel=1e-3)
    assert result.gbw == pytest.approx(68.85e6, rel=1e-3)
    assert result.slew_rate == pytest.approx(50.90e6, rel=1e-3)


def test_settling_without_slewing_by_hand():
    # A knee above the step leaves linear settling alone, tau = 40 ns / ln(1000) = 5.7906 ns.
    assert requirements.time_constant(0.5, 0.5e-3, 40e-9, 0.6) == pytest.approx(5.7906e-9, rel=1e-4)


def test_settling_within_slewing_by_hand():
    # An error budget of 0.4 V above the 0.25 V knee is met while slewing, after (0.5 - 0.4) / 0.25 = 0.4 tau.
    assert requirements.time_constant(0.5, 0.4, 40e-9, 0.25) == pytest.approx(100e-9)
    assert requirements.settled_error(0.5, 40e-9, 100e-9, 0.25) == pytest.approx(0.4)


def test_matching_by_hand():
    # chi2(0.95, 39) = 54.572, so sigma <= 0.0005 x sqrt(39 / 54.572) = 0.00042269
    # A = (1 % / (2 x 0.00042269))^2 = 139.93 um2, C = 1.5 x 139.93 + 0.04 x 4 x 11.829 = 211.79 fF
    result = requirements.solve(requirements.load(ADC10))
    assert result.matching_area == pytest.approx(139.93, rel=1e-3)
    assert result.matching_unit == pytest.approx(211.79e-15, rel=1e-3)
    assert result.unit == result.matching_unit
    assert result.unit_binds == "matching"


@pytest.mark.parametrize("probability, freedom, value", [(0.5, 2, 2 * math.log(2)), (0.95, 1, 3.8415), (0.95, 39, 54.572)])
def test_chi_square_quantile(probability, freedom, value):
    assert requirements.chi_square_quantile(probability, freedom) == pytest.approx(value, rel=2e-4)


def test_cmim_area_inverts_capacitance():
    assert requirements.cmim_capacitance(100.0) == pytest.approx(151.6e-15)
    assert requirements.cmim_area(151.6e-15) == pytest.approx(100.0)


# EACH MINIMUM IS TIGHT
# Just above each minimum meets its budget, and just below misses it.
@pytest.fixture(scope="module")
def adc10():
    return requirements.solve(requirements.load(ADC10))


def test_sampling_minimum_is_tight(adc10):
    spec = adc10.spec
    assert requirements.sampled_noise(adc10.sampling_capacitance * 1.001, 85) < spec.noise
    assert requirements.sampled_noise(adc10.sampling_capacitance * 0.999, 85) > spec.noise


def test_gain_minimum_is_tight(adc10):
    spec = adc10.spec
    budget = 2.0 ** -(spec.resolution - 1)
    assert requirements.gain_error(adc10.dc_gain * 1.001, spec.feedback_factor) < budget
    assert requirements.gain_error(adc10.dc_gain * 0.999, spec.feedback_factor) > budget


def test_settling_minimum_is_tight(adc10):
    spec = adc10.spec
    assert requirements.settled_error(spec.reference, spec.phase, adc10.time_constant * 0.999, adc10.knee) < spec.settling_error
    assert requirements.settled_error(spec.reference, spec.phase, adc10.time_constant * 1.001, adc10.knee) > spec.settling_error


def test_matching_minimum_is_tight(adc10):
    spec = adc10.spec
    chi = requirements.chi_square_quantile(spec.confidence, spec.samples - 1)

    def estimate(area):
        return requirements.gain_sigma(area) * math.sqrt(chi / (spec.samples - 1))

    assert estimate(adc10.matching_area * 1.001) < spec.gain_sigma
    assert estimate(adc10.matching_area * 0.999) > spec.gain_sigma


def test_settled_error_while_slewing():
    # 0.1 V slewed off a 0.5 V step at x = 0.25 V, tau = 1 ns: SR = 0.25 V/ns, 0.4 ns in
    assert requirements.settled_error(0.5, 0.4e-9, 1e-9, 0.25) == pytest.approx(0.4)


# LIMITS OF THE SPECIFICATION
# Each limit with a value on its edge, which reads, and one just past it, which fails.
LIMITS = [
    ("phase", '"41.6666 ns"', None),
    ("phase", '"41.6667 ns"', "does not fit in half"),
    ("feedback_factor", "0.5", None),
    ("feedback_factor", "0.5001", r"outside \(0, 0.5\]"),
    ("feedback_factor", "0.0", r"outside \(0, 0.5\]"),
    ("resolution", "16", None),
    ("resolution", "17", "outside"),
    ("resolution", "4", None),
    ("resolution", "3", "outside"),
    ("full_scale", '"2.16 V"', None),
    ("full_scale", '"2.17 V"', "outside"),
    ("input_gm_id", '"42.4 /V"', None),
    ("input_gm_id", '"42.5 /V"', "outside"),
    ("samples", "2", None),
    ("samples", "1", "outside"),
    ("confidence", "0.999", None),
    ("confidence", "1.0", "outside"),
    ("settling_error", '"499 mV"', None),
    ("settling_error", '"500 mV"', "outside"),
]


@pytest.mark.parametrize("key, value, error", LIMITS)
def test_limit(tmp_path, key, value, error):
    path = write(tmp_path, change(key, value))
    if error is None:
        requirements.solve(requirements.load(path))
    else:
        with pytest.raises(RequirementError, match=error):
            requirements.solve(requirements.load(path))


def test_phase_too_short_for_any_loop(tmp_path):
    # The phase at which the closed-loop bandwidth reaches the kit's fastest fT
    spec = requirements.load(ADC10)
    tau = 1 / (2 * math.pi * requirements.FASTEST_FT_HZ)
    edge = tau * requirements.settling_time(spec.reference, spec.settling_error, 1.0, requirements.slew_knee(spec.feedback_factor, spec.input_gm_id))
    requirements.solve(spec_with(tmp_path, "phase", f'"{edge * 1.01e12:.4f} ps"'))
    with pytest.raises(RequirementError, match="fT of the kit's fastest device"):
        requirements.solve(spec_with(tmp_path, "phase", f'"{edge * 0.99e12:.4f} ps"'))


# BAD INPUT
def test_missing_file(tmp_path):
    with pytest.raises(RequirementError, match="no such specification file"):
        requirements.load(tmp_path / "absent.toml")


def test_garbled_file():
    with pytest.raises(RequirementError, match="not a TOML file"):
        requirements.load(ROOT / "tests" / "cases" / "spec_garbled.toml")


def test_missing_key(tmp_path):
    text = re.sub(r"(?m)^phase = .*\n", "", ADC10.read_text())
    with pytest.raises(RequirementError, match=r"\[converter\] is missing key 'phase'"):
        requirements.load(write(tmp_path, text))


def test_missing_table(tmp_path):
    text = re.sub(r"(?s)\[opamp\].*", "", ADC10.read_text())
    with pytest.raises(RequirementError, match=r"missing table \[opamp\]"):
        requirements.load(write(tmp_path, text))


def test_unknown_key(tmp_path):
    text = ADC10.read_text().replace("[budget]\n", "[budget]\njitter = \"1 ps\"\n")
    with pytest.raises(RequirementError, match="unknown keys: jitter"):
        requirements.load(write(tmp_path, text))


@pytest.mark.parametrize("key, value, error", [
    ("phase", '"40 V"', "is in V, not in s"),
    ("clock", '"12 ns"', "is in s, not in Hz"),
    ("noise", '"0.4 mHz"', "is in Hz, not in V"),
    ("phase", "40", "written as a string"),
    ("phase", '"forty ns"', "not a number with a unit"),
    ("temperature", '["0 K", "85 degC"]', "not a number with a unit"),
    ("resolution", "10.5", "whole number"),
    ("feedback_factor", '"0.41"', "plain number"),
])
def test_wrong_unit(tmp_path, key, value, error):
    with pytest.raises(RequirementError, match=error):
        spec_with(tmp_path, key, value)


@pytest.mark.parametrize("key, value", [
    ("noise", '"-0.4 mV"'),
    ("phase", '"-40 ns"'),
    ("clock", '"0 MHz"'),
    ("gain_sigma", "-0.0005"),
    ("feedback_factor", "-0.41"),
    ("supply", '["-1.08 V", "1.32 V"]'),
])
def test_wrong_sign(tmp_path, key, value):
    with pytest.raises(RequirementError, match="outside"):
        spec_with(tmp_path, key, value)


def test_reversed_range(tmp_path):
    with pytest.raises(RequirementError, match="give the lowest first"):
        spec_with(tmp_path, "temperature", '["85 degC", "0 degC"]')


def test_wrong_kit(tmp_path):
    with pytest.raises(RequirementError, match="kit 'nokit' is not served"):
        spec_with(tmp_path, "kit", '"nokit"')


# COMMAND
def bakgain(*arguments, cwd):
    return subprocess.run([sys.executable, "-m", "bakgain", *map(str, arguments)], cwd=cwd, capture_output=True, text=True,
                          env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})


def test_command_prints_and_writes(tmp_path):
    output = tmp_path / "adc10.toml"
    result = bakgain("requirements", ADC10, "--output", output, cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert re.search(r"\| dc gain\s+\| 61\.93 dB", result.stdout)
    written = tomllib.loads(output.read_text())
    assert written["gain"]["dc_gain_db"] == pytest.approx(61.93, abs=0.01)
    assert written["unit"]["capacitance_ff"] == pytest.approx(211.79, rel=1e-3)
    assert written["settling"]["gbw_mhz"] == pytest.approx(68.85, rel=1e-3)


@pytest.mark.parametrize("text", ["", "kit = \"nokit\"\n"])
def test_command_writes_nothing_on_error(tmp_path, text):
    output = tmp_path / "out" / "adc.toml"
    result = bakgain("requirements", write(tmp_path, text or change("phase", '"40 V"')), "--output", output, cwd=tmp_path)
    assert result.returncode == 2
    assert result.stderr.startswith("bakgain: ")
    assert not output.parent.exists()


@pytest.mark.parametrize("name", ["adc8", "adc10", "adc12"])
def test_every_specification_solves(tmp_path, name):
    result = bakgain("requirements", SPECS / f"{name}.toml", "--output", tmp_path / f"{name}.toml", cwd=tmp_path)
    assert result.returncode == 0, result.stderr


# THE 10-BIT TARGET AND THE LOCK
def test_target_budgets_are_the_locked_rows():
    limits = tomllib.loads((ROOT / "signoff" / "mdac.limits.toml").read_text())
    rows = {row["name"]: row for row in limits["spec"]}
    spec = requirements.load(ADC10)
    assert spec.settling_error * 1e3 == pytest.approx(rows["settling"]["max"])
    assert spec.noise * 1e3 == pytest.approx(rows["noise"]["max"])
    assert spec.gain_sigma == pytest.approx(rows["gain_sigma"]["max"])
    assert spec.samples == rows["gain_sigma"]["samples"]
    assert spec.reference / 2 ** (spec.resolution - 1) * 1e3 == pytest.approx(rows["residue_error"]["max"], abs=0.005)
    corners = limits["corner"]
    assert spec.supply == (min(c["vdd"] for c in corners), max(c["vdd"] for c in corners))
    assert spec.temperature == (min(c["temp"] for c in corners), max(c["temp"] for c in corners))
