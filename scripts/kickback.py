#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# kickback.py  kickback record, written to doc/kickback.rst
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dunlin import measure, spice, trim  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "doc" / "kickback.rst"
LOG = ROOT / "build" / "signoff" / "dunlin.sim.kickback" / "spec" / "kickback" / "slow_cold" / "command.log"
COMMAND = "signoff sim signoff/dunlin.toml kickback --corner slow_cold"

SPAN_ROW = 20.0           # MHz, span at slow_cold
LATCH_KICKBACK = 0.004    # fC at slow_cold, from the latch bench


def main():
    if not LOG.is_file():
        print(f"kickback: no log {LOG}", file=sys.stderr)
        return 1
    figures = spice.read_figures(LOG.read_text())
    levels = measure.cosine_levels(0, trim.FULL_SCALE, 9)[:3]
    labels = [f"{level:.3f}".replace(".", "v") for level in levels]
    wanted = [f"{kind}_{label}" for label in labels
              for kind in ("f_clocked_mhz", "f_unclocked_mhz", "shift_ppm", "shift_khz", "node_charge_fc")]
    missing = [name for name in wanted + ["worst_shift_ppm", "worst_shift_khz", "trim_code"]
               if name not in figures]
    if missing:
        print(f"kickback: {LOG} lacks {', '.join(missing)}", file=sys.stderr)
        return 1

    rows = []
    for level, label in zip(levels, labels):
        charge = figures[f"node_charge_fc_{label}"]
        rows.append(
            f"   * - {level:.3f}\n"
            f"     - {figures[f'f_clocked_mhz_{label}']:.5f}\n"
            f"     - {figures[f'f_unclocked_mhz_{label}']:.5f}\n"
            f"     - {figures[f'shift_ppm_{label}']:+.1f}\n"
            f"     - {figures[f'shift_khz_{label}']:+.3f}\n"
            f"     - {charge:.1f}\n"
            f"     - {100 * LATCH_KICKBACK / charge:.3f}")
    worst_khz = figures["worst_shift_khz"]
    resolution_khz = 1e-3 * SPAN_ROW * 1e3
    share = max(100 * LATCH_KICKBACK / figures[f"node_charge_fc_{label}"] for label in labels)
    budget = "stays under" if share < 2 else "exceeds"
    verdict = "well under" if abs(worst_khz) < 0.1 * resolution_khz else (
        "under" if abs(worst_khz) < resolution_khz else "above")
    text = f"""\
.. ----------------------------------------------------------------------------
.. kickback.rst  ring frequency shift from latch kickback
.. ----------------------------------------------------------------------------

==================
Clock kickback
==================

1. Measurement
==============

The slow_cold ring runs slowest, so there 16 f reaches down to the lowest
ratios of the clock frequency. The reduced V-to-f deck is run at
slow_cold with its searched code ({int(figures['trim_code'])}) at the three
lowest of the nine cosine-spaced levels, once with the 100 MHz clock through
its source resistance and once with the clock held high. With the clock held
high the latches stay in track, so the ring keeps its load and only the
kickback is removed. Frequency is taken from the zero crossings of o0 - ob0
over at least ten whole periods after vt settles.

The figures below were made by ``{COMMAND}`` and written by
``make kickback``.

2. Results
==========

The table gives the frequency at each level with and without the clock, the
node's transition charge (ring current over 16 f) and the latch bench's
slow_cold kickback of {LATCH_KICKBACK} fC as a share of that charge.

.. list-table::
   :header-rows: 1

   * - Input (V)
     - f clocked (MHz)
     - f held (MHz)
     - Shift (ppm)
     - Shift (kHz)
     - Node charge (fC)
     - Kickback share (%)
{chr(10).join(rows)}

The worst shift is {figures['worst_shift_ppm']:+.1f} ppm ({worst_khz:+.3f} kHz), {verdict}
the static resolution of the HD3 row, 1e-3 of the 20 MHz span at slow_cold
({resolution_khz:.0f} kHz). The largest kickback share, {share:.3f}%, {budget} the
2% budget of the sampling latch.
"""
    OUTPUT.write_text(text)
    print(f"kickback: wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
