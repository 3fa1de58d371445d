"""Phase margin of the replica-bias loop at both ends of I_cont."""

from cinchclock.benches.common import main, record
from cinchclock.stability import phase_margin


def measure():
    pairs = []

    # Judge the return ratio at VCTRL = 0 and at VDD
    for name in ("floor", "top"):
        table = record(f"loop_{name}.txt", required=["loop"])
        loop = phase_margin(table.scale, table["loop"])
        pairs += [(f"pm_{name}_deg", loop.minimum_phase_margin), (f"ugf_{name}_mhz", loop.crossover_frequency * 1e-6),
                  (f"dc_gain_{name}_db", loop.dc_gain_db), ("pm_deg", loop.minimum_phase_margin)]
    return pairs


if __name__ == "__main__":
    main(measure)
