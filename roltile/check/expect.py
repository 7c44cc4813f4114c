from dataclasses import dataclass

from roltile import design, tech
from roltile.design import DesignError


@dataclass(frozen=True)
class Expect:
    bits: int
    core: int
    pitch: int
    max_nets: int
    strip: int

    @property
    def size(self):
        return self.core + 2

    @property
    def centre(self):
        return self.size // 2

    @property
    def ring(self):
        return self.size ** 2 - self.core ** 2

    @property
    def spares(self):
        return 2 * self.core - 1

    def bit_names(self):
        return [f"b{bit}" for bit in range(self.bits)]

    def plate_names(self):
        return set(self.bit_names()) | {"top", "vss"}

    def is_ring(self, row, column):
        return row in (0, self.size - 1) or column in (0, self.size - 1)


def read(path):
    table = design.load(path)
    array = design.section(table, "array")
    bits = design.whole(table, "bits", "design")
    core = design.whole(array, "core", "array")
    pitch = design.number(array, "pitch", "array")
    max_nets = design.whole(array, "max_nets", "array")
    strip = design.number(design.section(table, "unit"), "strip", "unit")

    if not 1 <= bits <= 16:
        raise DesignError(f"bits: {bits} is not a bit count from 1 to 16")
    if core < 3 or core % 2 == 0:
        raise DesignError(f"array.core: {core} is not an odd whole number of at least 3")
    # the core holds the 2^N bit and termination units plus 2 core - 1 spares
    if core * core != 2 ** bits + 2 * core - 1:
        raise DesignError(f"array.core: a {core} x {core} core does not hold the {2 ** bits} units "
                          f"of N = {bits} plus {2 * core - 1} spare sites")
    steps = round(pitch / tech.DBU)
    if steps <= 0 or abs(steps * tech.DBU - pitch) > 1e-9:
        raise DesignError(f"array.pitch: {pitch} um is not a positive whole number of {tech.DBU} um steps")
    if max_nets < 1:
        raise DesignError(f"array.max_nets: {max_nets} is less than one net")
    strip_steps = round(strip / tech.DBU)
    if strip_steps < 0 or abs(strip_steps * tech.DBU - strip) > 1e-9:
        raise DesignError(f"unit.strip: {strip} um is negative or not a whole number of {tech.DBU} um steps")
    return Expect(bits, core, steps, max_nets, strip_steps)
