import numpy as np

STEP = 1e-12


def triangles(heights, at, width=100e-12, length=4e-9):
    """Narrow triangles of given heights at given times, so samples at those times are exact."""
    time = np.arange(0.0, length, STEP)
    volts = np.zeros_like(time)
    for height, centre in zip(heights, at):
        volts += height * np.clip(1 - np.abs(time - centre) / width, 0, None)
    return time, volts


def deck_figures(text, folder, name):
    """Run a bench deck at tt, with the kit's header after its title line, and read the figures it
    prints as 'name = number'."""
    import re

    from benches import spice

    title, body = text.split("\n", 1)
    log = spice.run(f"{title}\n{spice.header('tt')}{body}", folder, name)
    return {key: float(value) for key, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}
