# ============================================================================
# agreement.py  model staircase against the transistor staircase
# ============================================================================

import sys

import numpy as np

from measure import codes as code_figures
from measure import report as bench_report
from measure.waves import WaveError
from model import blocks, measures, spice
from model.converter import LSB

STAIRCASE_LEVELS = bench_report.STAIRCASE_LEVELS


def transistor_codes(setting):
    """The staircase testbench at this corner, with the cells signoff gives."""
    spice.run("benches/staircase.sp", setting)
    stored = bench_report.bench_codes(setting.folder / "staircase.txt", setting.vdd)
    if len(stored) < len(STAIRCASE_LEVELS):
        raise measures.MeasureError(f"{len(stored)} codes stored, {len(STAIRCASE_LEVELS)} expected")
    return [code for _, code in stored[:len(STAIRCASE_LEVELS)]]


def main():
    try:
        setting = spice.Setting()
        model = blocks.build(blocks.measure(setting, trial_noise=False))
        model_codes = model.convert_levels(np.array(STAIRCASE_LEVELS) * LSB)
        circuit_codes = transistor_codes(setting)
        difference = measures.mean_abs_diff(model_codes, circuit_codes)
    except (spice.SpiceError, measures.MeasureError, WaveError, code_figures.CodeError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    lines = [f"model_code_{index:02d} = {code}" for index, code in enumerate(model_codes)]
    lines += [f"transistor_code_{index:02d} = {code}" for index, code in enumerate(circuit_codes)]
    lines.append(f"mean_abs_diff_lsb = {difference:.4f}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
