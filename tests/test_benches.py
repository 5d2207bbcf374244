"""Op, offset, pd, rejection and slew benches on behavioural OTAs of known figures."""

import math

import pytest

from spice import ROOT, run_bench

LINEAR = ROOT / "tests" / "cases" / "linear_ota.spice"
SLEWING = ROOT / "tests" / "cases" / "slewing_ota.spice"

# Single pole of r1 c1, so that Z(1 kHz) = r1 / (1 + j 2 pi 1k r1 c1)
OTA = dict(gm=1e-3, r1=10e6, c1=1e-12, vos=2e-3, gcm=1e-6, gdd=1e-7, iq=42e-6)


def impedance(frequency=1e3):
    return OTA["r1"] / (1 + 2j * math.pi * frequency * OTA["r1"] * OTA["c1"])


def test_op_bench_reads_the_quiescent_current(tmp_path):
    figures = run_bench("op", LINEAR, tmp_path, OTA)
    print(f"op: {figures['idd_ua']} uA against 42 uA drawn by the cell")
    assert figures["idd_ua"] == pytest.approx(42.0, rel=1e-3)


@pytest.mark.parametrize("vos", [2e-3, -3e-3])
def test_offset_bench_reads_the_offset_with_its_sign(tmp_path, vos):
    # Follower at vp = 0.3 V: out/r1 = gm (vp - out + vos) + gcm (vp + out) / 2
    vp, gm, gcm = 0.3, OTA["gm"], OTA["gcm"]
    out = (gm * (vp + vos) + gcm * vp / 2) / (1 / OTA["r1"] + gm - gcm / 2)
    expected = (out - vp) * 1e3
    figures = run_bench("offset", LINEAR, tmp_path, OTA | {"vos": vos})
    print(f"offset: {figures['vos_mv']} mV, hand {expected:.4f} mV for an input offset of {vos * 1e3} mV")
    assert figures["vos_mv"] == pytest.approx(expected, abs=1e-3)


def test_pd_bench_reads_nanoamps(tmp_path):
    figures = run_bench("pd", LINEAR, tmp_path, OTA | {"iq": 42e-9})
    print(f"pd: {figures['idd_na']} nA against 42 nA")
    assert figures["idd_na"] == pytest.approx(42.0, rel=1e-3)


def test_cmrr_bench_reads_ad_over_acm(tmp_path):
    # vp = vac, vn = vout + vac, so vout/vac = gcm Z / (1 + gm Z - gcm Z / 2)
    z = impedance()
    ratio = OTA["gcm"] * z / (1 + OTA["gm"] * z - OTA["gcm"] * z / 2)
    expected = -20 * math.log10(abs(ratio))
    figures = run_bench("cmrr", LINEAR, tmp_path, OTA)
    print(f"cmrr: {figures['cmrr_db']:.2f} dB, hand {expected:.2f} dB (gm/gcm is 60 dB)")
    assert figures["cmrr_db"] == pytest.approx(expected, abs=0.1)


def test_psrr_bench_reads_ad_over_avdd(tmp_path):
    # Follower with vdd ripple: vout/vdd = gdd Z / (1 + gm Z)
    z = impedance()
    expected = -20 * math.log10(abs(OTA["gdd"] * z / (1 + OTA["gm"] * z)))
    figures = run_bench("psrr", LINEAR, tmp_path, OTA)
    print(f"psrr: {figures['psrr_db']:.2f} dB, hand {expected:.2f} dB (gm/gdd is 80 dB)")
    assert figures["psrr_db"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("up, down", [(20e-6, 30e-6), (30e-6, 20e-6)])
def test_slew_bench_reads_each_edge(tmp_path, up, down):
    # The inner node slews at the current limit over cc, and the unity buffer follows it
    cc = 1e-12
    figures = run_bench("slew", SLEWING, tmp_path, dict(gm=1e-3, r1=1e9, cc=cc, iup=up, idown=down))
    print(f"slew: rise {figures['sr_rise_vus']:.2f}, fall {figures['sr_fall_vus']:.2f} V/us, "
          f"hand {up / cc / 1e6:.0f} and {down / cc / 1e6:.0f}")
    assert figures["sr_rise_vus"] == pytest.approx(up / cc / 1e6, rel=0.02)
    assert figures["sr_fall_vus"] == pytest.approx(down / cc / 1e6, rel=0.02)
