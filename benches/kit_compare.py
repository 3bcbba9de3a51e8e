"""signoff bench kit_compare: our delay stage and sampler beside the kit's buffer and flip-flop, at one corner."""

import sys

from odds import cellbench, metastability, ngspice

BUFFERS = (cellbench.Buffer("odds_delay_1", "A", "Y"), cellbench.Buffer("sg13g2_buf_1", "A", "X"))
SAMPLERS = (cellbench.FlipFlop("odds_sample_1", others={"QN": "open"}),
            cellbench.FlipFlop("sg13g2_dfrbp_1", others={"Q_N": "open", "RESET_B": "vdd"}))


def constraint(bench, flipflop, kind, edge):
    """Setup or hold time in s ("setup" or "hold") for D's "rise" or "fall", at the bench's slew and
    load, by 10 % push-out of clock-to-Q; None while no search is wired in, and then nothing is printed."""
    return None


def figures(bench):
    found = {}
    for buffer in BUFFERS:
        rise, fall = cellbench.delay(bench, buffer)
        found[f"{buffer.name}_rise_ps"], found[f"{buffer.name}_fall_ps"] = rise, fall
    for flipflop in SAMPLERS:
        name = flipflop.name
        rise, fall = cellbench.clock_to_q(bench, flipflop)
        found[f"{name}_clk_q_rise_ps"], found[f"{name}_clk_q_fall_ps"] = rise, fall
        for kind in ("setup", "hold"):
            for edge in ("rise", "fall"):
                value = constraint(bench, flipflop, kind, edge)
                if value is not None:
                    found[f"{name}_{kind}_{edge}_ps"] = value
        metastable, fit = cellbench.metastability(bench, flipflop)
        found[f"{name}_tau_ps"], found[f"{name}_metastable_offset_ps"] = fit.tau, metastable
    return {name: value * 1e12 for name, value in found.items()}


def main():
    try:
        bench = cellbench.from_signoff()
        found = figures(bench)
    except (cellbench.BenchError, metastability.MetastabilityError, ngspice.SimulationError) as error:
        print(f"error: kit_compare: {error}", file=sys.stderr)
        return 1
    print(f"input_slew_ps = {bench.slew_ns * 1e3:.4g}")
    print(f"load_ff = {bench.load_pf * 1e3:.4g}")
    for name, value in found.items():
        print(f"{name} = {value:.5g}")
    print(f"transients = {bench.transients}")
    print(f"core_minutes = {cellbench.core_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
