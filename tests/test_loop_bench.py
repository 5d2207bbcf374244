"""Loop bench on behavioural loops of known margin."""

import math

import pytest

from spice import ROOT, run_bench

CELL = ROOT / "tests" / "cases" / "two_pole_ota.spice"

# Follower around the behavioural OTA, CL = 2 pF from the bench
LOOP = dict(gm1=100e-6, r1=10e6, c1=0.2e-12, r2=100e3, c2=0.1e-12, cc=1e-12, cin=0.1e-12)
CL = 2e-12


def hand_margin(gm2):
    """Gain at 10 Hz, crossover and margin from T(s) = A0 (1 - s Cc/gm2) / (1 + s a1 + s^2 a2)."""
    gm1, r1, c1, r2, cc = LOOP["gm1"], LOOP["r1"], LOOP["c1"], LOOP["r2"], LOOP["cc"]
    co = LOOP["c2"] + LOOP["cin"] + CL
    a0 = gm1 * r1 * gm2 * r2
    a1 = r1 * (c1 + cc) + r2 * (co + cc) + gm2 * r1 * r2 * cc
    a2 = r1 * r2 * (c1 * co + c1 * cc + co * cc)

    def magnitude(w):
        return a0 * math.hypot(1, w * cc / gm2) / math.hypot(1 - w * w * a2, w * a1)

    low, high = 2 * math.pi * 1e3, 2 * math.pi * 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    w = low
    # The right-half-plane zero and both poles each take phase away
    phase = -math.degrees(math.atan(w * cc / gm2)) - math.degrees(math.atan2(w * a1, 1 - w * w * a2))
    gain = 20 * math.log10(magnitude(2 * math.pi * 10))
    return gain, w / (2 * math.pi) / 1e6, 180 + phase


@pytest.mark.parametrize("gm2, expected", [(75e-6, -5.0), (640e-6, 60.0)])
def test_hand_margins_are_the_cases_meant(gm2, expected):
    assert hand_margin(gm2)[2] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("gm2", [75e-6, 640e-6])
def test_loop_bench_reads_the_signed_margin(tmp_path, gm2):
    gain, ugb, margin = hand_margin(gm2)
    figures = run_bench("loop", CELL, tmp_path, LOOP | {"gm2": gm2})
    print(f"gm2 = {gm2 * 1e6:.0f} uS: bench {figures['pm_deg']:.2f} deg, hand {margin:.2f} deg")
    assert figures["pm_deg"] == pytest.approx(margin, abs=1.0)
    assert figures["ugb_mhz"] == pytest.approx(ugb, rel=0.02)
    assert figures["gain_db"] == pytest.approx(gain, abs=0.1)


def test_wake_bench_reads_the_whole_run_when_the_loop_rings(tmp_path):
    figures = run_bench("wake", CELL, tmp_path, LOOP | {"gm2": 75e-6})
    print(f"unstable loop: settle {figures['settle_low_us']} and {figures['settle_high_us']} us")
    assert figures["settle_low_us"] == pytest.approx(5.0)
    assert figures["settle_high_us"] == pytest.approx(5.0)


def test_wake_bench_reads_a_short_settling_when_the_loop_is_stable(tmp_path):
    figures = run_bench("wake", CELL, tmp_path, LOOP | {"gm2": 640e-6})
    print(f"stable loop: settle {figures['settle_low_us']} and {figures['settle_high_us']} us")
    assert 0 < figures["settle_low_us"] < 0.5
    assert 0 < figures["settle_high_us"] < 0.5
