import numpy as np

from lagless import MeasurementError


def read_ascii_raw(path):
    """Names and real values of an ngspice raw file written with filetype=ascii."""
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = path.read_text(errors="replace").split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
        names = [lines[first + index].split()[1] for index in range(count)]
        numbers = [float(line.split()[-1]) for line in lines[values_at:] if line.strip()]
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasurementError(f"{path} is not an ascii raw file: {error}") from None
    if count < 2 or points < 2 or len(numbers) != count * points:
        raise MeasurementError(f"{path} holds {len(numbers)} values for {count} vectors of {points} points")
    table = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value out of range")
    return names, table


def leaf_generators(names):
    """Generators with no components of their own: ngspice lists a device's total ahead of its
    components (a MOS channel's .id and .1overf, a resistor's _thermal)."""
    generators = [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"]
    parents = {name[:cut] for name in generators for cut, mark in enumerate(name) if mark in "._"}
    return [name for name in generators if name not in parents]


def noise_table(path):
    names, table = read_ascii_raw(path)
    if names[0] != "frequency":
        raise MeasurementError(f"{path} is not a noise spectrum")
    return names, table


def block_of(generator):
    """Block of the channel that holds a generator (xbias, xshp, ...), or the testbench part outside it."""
    body = generator.removeprefix("onoise")
    words = body.lstrip("._").split(".")
    if "xdut" in words[:-1]:
        return words[words.index("xdut") + 1]
    if len(words) > 2:
        return words[1]
    return words[0].removeprefix("r.").split("_")[0] or generator


def block_densities(path):
    """Frequency and output noise density of each block, summed in power over its leaf generators."""
    names, table = noise_table(path)
    blocks = {}
    for name in leaf_generators(names):
        blocks.setdefault(block_of(name), []).append(names.index(name))
    if not blocks:
        raise MeasurementError(f"{path} holds no noise generator")
    return table[:, 0], {block: np.sqrt(np.sum(table[:, columns] ** 2, axis=1)) for block, columns in blocks.items()}


def part_density(path, part):
    """Frequency and output noise density (V/sqrt(Hz)) of one block's generators, summed in power.

    The block is matched by its place in the name, because a device of another block can carry
    the same name (the bias cell's output to the shaper is xbias.xshp).
    """
    names, table = noise_table(path)
    chosen = [names.index(name) for name in leaf_generators(names) if block_of(name) == part]
    if not chosen:
        raise MeasurementError(f"{path} has no noise generator in {part}")
    return table[:, 0], np.sqrt(np.sum(table[:, chosen] ** 2, axis=1))
