from . import burst
from . import waveform as wf
from .report import run, vector


def figures(data):
    """The burst's figures, and the sequencer's own energy a frame and share of the average power."""
    results = burst.figures(data)
    time = vector(data, "time")
    en = vector(data, "v(en)")
    enable = wf.crossing(time, en, 0.5 * max(en), True)

    # LOGIC ENERGY
    # Counted like a rail in measure.burst: wake and burst, less the sleep share, plus sleep over the frame.
    power = vector(data, "v(src_vdd)") * vector(data, "i(vseq)")
    sleep_power = wf.mean_over(time, power, enable - burst.SLEEP_WINDOW_S, enable)
    active = wf.energy(time, power, enable, time[-1]) - sleep_power * (time[-1] - enable)
    energy = active + sleep_power * burst.FRAME_S
    results["energy_logic_nj"] = energy * 1e9
    results["logic_power_uw"] = energy / burst.FRAME_S * 1e6
    results["logic_share_pct"] = 100 * results["logic_power_uw"] / results["avg_power_uw"]
    return results


if __name__ == "__main__":
    raise SystemExit(run("burst.raw", figures))
