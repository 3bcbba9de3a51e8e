"""signoff bench sample_tau: regeneration time constant of odds_sample_1 at one corner."""

import sys

from odds import cellbench, metastability, ngspice

SAMPLER = cellbench.FlipFlop("odds_sample_1", others={"QN": "open"})


def main():
    try:
        bench = cellbench.from_signoff()
        metastable, fit = cellbench.metastability(bench, SAMPLER)
    except (cellbench.BenchError, metastability.MetastabilityError, ngspice.SimulationError) as error:
        print(f"error: sample_tau: {error}", file=sys.stderr)
        return 1
    print(f"tau_ps = {fit.tau * 1e12:.4g}")
    print(f"metastable_offset_ps = {metastable * 1e12:.6g}")
    print(f"fit_residual_ps = {fit.worst_residual * 1e12:.3g}")
    print(f"transients = {bench.transients}")
    print(f"core_minutes = {cellbench.core_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
