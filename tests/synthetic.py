# Synthetic logic waveforms

import numpy as np

VDD = 1.2


def square(time, rises, width):
    """Logic levels high for width after each rise."""
    level = np.zeros_like(time)
    for rise in rises:
        level[(time >= rise) & (time < rise + width)] = VDD
    return level
