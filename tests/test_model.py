import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from measure import Plot, f3db, least_rejection  # noqa: E402
from model import blocks  # noqa: E402
from model.bench import figures, meets, mismatch_header, model_figures  # noqa: E402
from model.filter import (Half, ModelError, NoiseSource, integrated_noise, output_noise, response,  # noqa: E402
                          w0, zero_frequency)

FREQUENCY = np.logspace(3, np.log10(200e6), 2001)


def butterworth_half(corner_hz=5e6, k=1e-9):
    """An ideal biquad with Q = 1/sqrt(2): gm1 = gm3, C2 = 2 C1, no losses, pole and tap ideal."""
    gm = 1e-3
    c1 = gm / (2 * np.pi * corner_hz * np.sqrt(2))
    return Half(gm1=gm, lead_tau=0.0, lag_a=0.0, lag_b=0.0, gm3=gm, gds3=0.0, in_conductance=0.0,
                in_capacitance=0.0, in_shift_capacitance=0.0, in_shift_tau=0.0, gate_conductance=0.0, gate_capacitance=0.0, alpha=1.0, c1=c1,
                c2=2 * c1, c3=1e-18, tap_resistance=0.0, tap_inductance=0.0, k=k, pole_conductance=1.0,
                sum_conductance=0.0, sum_capacitance=0.0, beta=1.0, source_conductance=0.0)


def test_butterworth_corner():
    half = butterworth_half()
    values = response([half, half], FREQUENCY)
    assert f3db(FREQUENCY, values) == pytest.approx(5e6, rel=0.005)
    assert w0(half) / (2 * np.pi) == pytest.approx(5e6, rel=1e-9)
    assert abs(values[0]) == pytest.approx(1.0, rel=1e-6)


def test_corner_follows_the_capacitors():
    half = butterworth_half()
    doubled = half.scaled({"c1": 2.0, "c2": 2.0})
    assert f3db(FREQUENCY, response([doubled, doubled], FREQUENCY)) == pytest.approx(2.5e6, rel=0.005)


def test_zeros_from_the_tap_share():
    # alpha gm1 gm3 = k w^2 C1 C2 puts the notch at sqrt(alpha / k) w0
    half = butterworth_half(k=1 / 6.5)
    values = response([half, half], FREQUENCY)
    notch = FREQUENCY[np.argmin(np.abs(values))]
    assert zero_frequency(half) == pytest.approx(5e6 * np.sqrt(6.5), rel=1e-9)
    assert notch == pytest.approx(zero_frequency(half), rel=0.01)
    rejection, where = least_rejection(FREQUENCY, values, 13e6, 100e6)
    assert rejection < 40


def test_halves_are_averaged():
    half = butterworth_half()
    slow = half.scaled({"gm1": 0.5, "gm3": 0.5})
    mixed = response([half, slow], FREQUENCY)
    assert np.allclose(mixed, (response([half, half], FREQUENCY) + response([slow, slow], FREQUENCY)) / 2)


def test_noise_of_a_flat_source():
    # 1e-24 A^2/Hz into the summing node of each half, unity pole: 1e-24 / 4 x 2 halves over 4.9 MHz
    half = butterworth_half()
    source = NoiseSource("flat", 1e-24, 0.0, "sum")
    frequency = np.linspace(1e5, 5e6, 50)
    density = output_noise([half, half], [[source], [source]], frequency)
    assert integrated_noise(frequency, density) == pytest.approx(np.sqrt(0.5e-24 * 4.9e6), rel=1e-6)


def test_noise_needs_a_rising_grid():
    with pytest.raises(ModelError):
        integrated_noise([1e6, 1e5], [1.0, 1.0])


def test_half_rejects_bad_parameters():
    with pytest.raises(ModelError):
        butterworth_half().scaled({"gm1": -1.0}).check()
    with pytest.raises(ModelError):
        butterworth_half().scaled({"c1": np.nan}).check()


def test_lead_lag_fit_recovers_a_known_network():
    frequency = np.logspace(4, 7, 31)
    s = 2j * np.pi * frequency
    lead, lag, follower, gm = 2e-7, 2.4e-7, 3e-9, 1.8e-3
    values = gm * (1 + s * lead) / ((1 + s * lag) * (1 + s * follower))
    fitted = blocks.shift_network(frequency, values)
    assert fitted[0] == pytest.approx(gm, rel=1e-6)
    assert fitted[1] == pytest.approx(lead, rel=1e-4)
    assert fitted[2] == pytest.approx(lag + follower, rel=1e-4)
    assert fitted[3] == pytest.approx(lag * follower, rel=1e-3)


def test_input_admittance_recovers_a_known_network():
    # the block run's grid; reading the branch at 5 MHz, ten times its corner, costs about 1%
    frequency = np.logspace(4, 7, 31)
    s = 2j * np.pi * frequency
    values = 60e-6 + s * 0.4e-12 + s * 3.2e-12 / (1 + s * 0.32e-6)
    fitted = blocks.input_admittance(frequency, values)
    assert fitted == pytest.approx((60e-6, 0.4e-12, 3.2e-12, 0.32e-6), rel=0.02)


def test_input_admittance_needs_a_shift_branch():
    frequency = np.logspace(4, 7, 31)
    with pytest.raises(ModelError):
        blocks.input_admittance(frequency, 60e-6 + 2j * np.pi * frequency * 0.4e-12)


def test_lead_lag_fit_refuses_a_rising_gain():
    frequency = np.logspace(4, 7, 31)
    with pytest.raises(ModelError):
        blocks.shift_network(frequency, -1e-3 * (1 + 2j * np.pi * frequency * 1e-7))


def test_meets_every_limit_and_both_sides():
    good = {"f3db_mhz": 5.0, "passband_dev_db": 0.5, "rejection_db": 30.0, "noise_na": 15.0}
    assert meets(good)
    for name, value in (("f3db_mhz", 4.5), ("f3db_mhz", 5.5), ("passband_dev_db", 1.1),
                        ("rejection_db", 24.9), ("noise_na", 40.1)):
        assert not meets({**good, name: value})


def test_model_figures_of_the_butterworth():
    half = butterworth_half()
    result = model_figures([half, half], [[], []])
    assert result["f3db_mhz"] == pytest.approx(5.0, rel=0.005)
    assert result["noise_na"] == 0.0
    assert figures(FREQUENCY, response([half, half], FREQUENCY))["dc_gain_db"] == pytest.approx(0.0, abs=1e-6)


def test_mismatch_header_draws_every_section():
    header = ".lib /m/cornerMOSlv.lib mos_ss\n.lib /m/cornerRES.lib res_wcs\n.lib /m/cornerDIO.lib dio_ss\n" \
             ".option seed=1 reltol=1e-4\n"
    text = mismatch_header(header, 7)
    assert "mos_ss_mismatch" in text and "res_wcs_mismatch" in text
    assert "dio_ss\n" in text and "seed=7" in text and "seed=1 " not in text


def test_mismatch_header_refuses_a_header_without_sections():
    with pytest.raises(ModelError):
        mismatch_header(".temp 27\n", 3)


# block results

def test_missing_printed_value_fails():
    with pytest.raises(ModelError):
        blocks.value({"v(in_p)": 0.5}, "v(in_n)")


def test_garbled_printed_value_fails():
    with pytest.raises(ModelError):
        blocks.printed("v(in_p) = 0.5x3\n")


def schematic_cells():
    return "".join((ROOT / "circuit" / f"{cell}.spice").read_text()
                   for cell in ("biquad", "summing_mirror", "pole_mirror"))


def test_device_roles_need_every_device():
    cells = schematic_cells()
    found = blocks.devices(cells)
    assert len(found[("m1", "p")]) == 1 and found[("m1", "p")][0].path == "xdut.xbiquad.xm1_p"
    assert found[("m3", "n")][0].kind == "sg13_lv_nmos"
    assert [device.path for device in found[("degeneration3", "p")]] == ["xdut.xbiquad.xrdegeneration3_p"]
    assert not found[("degeneration3", "p")][0].transistor
    assert [device.path for device in found[("source_gate_start", "n")]] == ["xdut.xbiquad.xmsource_gate_start_n"]
    assert [device.path for device in found[("gate_bias_sink", None)]] == ["xdut.xbiquad.xmgate_bias_sink"]
    for name in ("XM3_n", "XRdegeneration3_p", "XMgate_bias "):
        without = "\n".join(line for line in cells.splitlines() if not line.startswith(name))
        with pytest.raises(ModelError):
            blocks.devices(without)


def test_every_biquad_device_has_a_role():
    cells = schematic_cells()
    named = {device.path for members in blocks.devices(cells).values() for device in members}
    drawn = {f"xdut.xbiquad.{line.split()[0].lower()}" for line in blocks.subckt_lines(cells, "biquad")
             if blocks.terminals(line)}
    # the shift resistors are split in two when extracted, so the noise listing names them by cell
    assert drawn - named == {"xdut.xbiquad.xrshift_p", "xdut.xbiquad.xrshift_n"}


def test_degenerated_m3_divides_its_conductances():
    levels = {("source3", "p"): 0.40, ("in", "p"): 0.345}
    operating = {("m3", "p"): {"gm": 1.6e-3, "gmb": 0.3e-3, "gds": 0.1e-3, "ids": 117e-6}}
    assert blocks.degeneration3(levels, operating, "p") == pytest.approx(470, rel=1e-3)
    assert blocks.m3_feedback(levels, operating, "p") == pytest.approx(2e-3 * 470, rel=1e-3)
    assert blocks.m3_output_conductance(levels, operating, "p") == pytest.approx(0.1e-3 / 1.94, rel=1e-3)


def test_missing_block_vector_fails():
    frequency = np.logspace(4, 7, 31)
    plot = Plot("AC Analysis", "complex", ["frequency"], {"frequency": frequency + 0j})
    with pytest.raises(Exception) as raised:
        blocks.halves(plot, {("source3", "p"): 0.4, ("in", "p"): 0.35},
                      {("m3", "p"): {"gm": 1e-3, "gmb": 2e-4, "gds": 1e-4, "ids": 1e-4}})
    assert "i(vin_p_a)" in str(raised.value) or "no vector" in str(raised.value)


def test_block_run_without_its_frequencies_fails():
    frequency = np.logspace(5, 7, 21)
    plot = Plot("AC Analysis", "complex", ["frequency"], {"frequency": frequency + 0j})
    with pytest.raises(ModelError):
        blocks.halves(plot, {}, {})


def test_yield_counts_samples_on_both_sides_of_the_limits(monkeypatch):
    from model import bench

    half = butterworth_half()
    none = {name: 0.0 for name in bench.SPREAD}

    # the figures follow gm1 of the p half alone: f3db = 5 MHz x gm1 / 1 mS
    def figures_of(halves, sources):
        return {"f3db_mhz": 5.0 * halves[0].gm1 / 1e-3, "passband_dev_db": 0.5, "rejection_db": 30.0,
                "noise_na": 10.0}

    monkeypatch.setattr(bench, "model_figures", figures_of)
    assert all(bench.meets(result) for result in bench.yield_samples([half, half], none, [[], []], count=5))
    low = half.scaled({"gm1": 0.5})
    assert not any(bench.meets(result) for result in bench.yield_samples([low, low], none, [[], []], count=5))
    # 5% of gm1 puts the 8% window at 1.6 sigma: about 89% of samples inside
    spread = {**none, "gm1": 0.05}
    results = bench.yield_samples([half, half], spread, [[], []], count=2000, seed=3)
    share = sum(bench.meets(result) for result in results) / len(results)
    assert 0.86 < share < 0.92

    # spreads of a known draw: +-10% on gm1 in the two samples' p halves, nothing else
    drawn = [[half.scaled({"gm1": 1.1}), half], [half.scaled({"gm1": 0.9}), half]]
    sigma = bench.spreads([half, half], drawn)
    assert sigma["gm1"] == pytest.approx(np.std([0.1, 0.0, -0.1, 0.0], ddof=1), rel=1e-9)
    assert sigma["gm3"] == 0.0
