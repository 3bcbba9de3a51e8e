"""signoff bench kit_compare: our delay stage and sampler beside the kit's buffer and flip-flop, at one corner."""

import sys

from odds import cellbench, characterise, constraint, metastability, ngspice, sequential

BUFFERS = (cellbench.Buffer("odds_delay_1", "A", "Y"), cellbench.Buffer("sg13g2_buf_1", "A", "X"))
SAMPLERS = (cellbench.FlipFlop("odds_sample_1", others={"QN": "open"}),
            cellbench.FlipFlop("sg13g2_dfrbp_1", others={"Q_N": "open", "RESET_B": "vdd"}))


def constraints(bench, flipflop):
    """{(kind, edge): s} of setup and hold, at the bench's slew on both pins and its load,
    by the characteriser's search (10 % push-out of clock-to-Q)."""
    inverted = [port for port, level in flipflop.others.items() if level == "open"]
    ties = {port: 1 if level == "vdd" else 0 for port, level in flipflop.others.items() if level != "open"}
    if len(inverted) != 1:
        raise cellbench.BenchError(f"{flipflop.name}: one open output is the inverted one, not {inverted}")
    ports = bench.ports.get(flipflop.name.lower())
    if ports is None:
        raise cellbench.BenchError(f"{bench.netlist} has no .subckt {flipflop.name}")
    flop = sequential.Bench(flipflop.name, bench.netlist, ports, bench.corner, bench.pdk_root,
                            clock=flipflop.clock, data=flipflop.data, output=flipflop.output,
                            inverted=inverted[0], ties=ties)
    runs = []
    measure = flop.measure(bench.folder, f"{flipflop.name}_constraint", bench.slew_ns, bench.slew_ns, bench.load_pf)

    def counted(asked):
        runs.append(len(asked))
        return measure(asked)

    ranges = sequential.setup_ranges(bench.slew_ns, bench.slew_ns)
    limits = constraint.find_all(counted, ranges, resolution=characterise.RESOLUTION_NS)
    bench.transients += len(runs)
    return {key: limit.value * 1e-9 for key, limit in limits.items()}


def worst_ratio(ours, kits):
    """The largest of ours / kit's over matching figures, so that 1 or less means never slower."""
    if not ours or set(ours) != set(kits):
        raise cellbench.BenchError(f"figures {sorted(ours)} and {sorted(kits)} do not match")
    if any(value <= 0 for value in kits.values()):
        raise cellbench.BenchError(f"a kit figure is not positive: {kits}")
    return max(ours[name] / kits[name] for name in ours)


def figures(bench):
    found = {}
    for buffer in BUFFERS:
        rise, fall = cellbench.delay(bench, buffer)
        found[f"{buffer.name}_rise_ps"], found[f"{buffer.name}_fall_ps"] = rise, fall
    for flipflop in SAMPLERS:
        name = flipflop.name
        rise, fall = cellbench.clock_to_q(bench, flipflop)
        found[f"{name}_clk_q_rise_ps"], found[f"{name}_clk_q_fall_ps"] = rise, fall
        for (kind, edge), value in constraints(bench, flipflop).items():
            found[f"{name}_{kind}_{edge}_ps"] = value
        metastable, fit = cellbench.metastability(bench, flipflop)
        found[f"{name}_tau_ps"], found[f"{name}_metastable_offset_ps"] = fit.tau, metastable
    found = {name: value * 1e12 for name, value in found.items()}

    # our cells against the kit's, read by the stretch rows of signoff/odds.toml
    buffer, kit_buffer, sampler, kit_sampler = (cell.name for cell in BUFFERS + SAMPLERS)
    edges = ("rise", "fall")
    found["delay_ratio"] = worst_ratio({edge: found[f"{buffer}_{edge}_ps"] for edge in edges},
                                       {edge: found[f"{kit_buffer}_{edge}_ps"] for edge in edges})
    found["clock_to_q_ratio"] = worst_ratio({edge: found[f"{sampler}_clk_q_{edge}_ps"] for edge in edges},
                                            {edge: found[f"{kit_sampler}_clk_q_{edge}_ps"] for edge in edges})
    return found


def main():
    try:
        bench = cellbench.from_signoff()
        found = figures(bench)
    except (cellbench.BenchError, constraint.ConstraintError, sequential.SequentialError,
            metastability.MetastabilityError, ngspice.SimulationError) as error:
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
