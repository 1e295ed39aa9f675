"""CACE post-processing: the sample standard deviation of a figure over the seeds of one corner point."""

import math
import statistics


def postprocess(results, conditions):
    """{NAME_sigma: [sigma]} for the lone figure NAME of the collated results; a figure with fewer than two
    samples, or one that is not finite, stops the run."""
    if len(results) != 1:
        raise ValueError(f"sigma needs exactly one figure, got {sorted(results)}")
    (name, values), = results.items()
    if len(values) < 2:
        raise ValueError(f"sigma of {name} needs two samples or more, got {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"sigma of {name}: a sample is not finite")
    # n - 1 in the denominator, as signoff's statistic = "sigma" takes it
    return {f"{name}_sigma": [statistics.stdev(values)]}
