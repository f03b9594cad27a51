from dataclasses import dataclass

VSS = "vss"
PREFIXES = {"p": "bp", "n": "bn"}


class PlacementError(ValueError):
    pass


@dataclass(frozen=True)
class Grid:
    """Sites of the whole array: the active rows and both halves, the middle dummy column and the ring.

    Row 0 is the bottom ring row and column 0 the left ring column. The P half takes columns 1 to
    half_columns, the middle column is half_columns + 1, and the N half mirrors the P half to its right.
    """
    rows: int               # active rows
    half_columns: int       # active columns of each half

    @property
    def total_rows(self):
        return self.rows + 2

    @property
    def total_columns(self):
        return 2 * self.half_columns + 3

    @property
    def middle(self):
        return self.half_columns + 1

    def is_ring(self, row, column):
        return row in (0, self.total_rows - 1) or column in (0, self.total_columns - 1)

    def is_dummy(self, row, column):
        return self.is_ring(row, column) or column == self.middle

    def dummy_sites(self):
        return [(row, column) for row in range(self.total_rows) for column in range(self.total_columns)
                if self.is_dummy(row, column)]


def site_centre(row, column, pitch_x, pitch_y):
    """Centre of a site's capm in the array cell, in um."""
    return round(column * pitch_x, 6), round(row * pitch_y, 6)


@dataclass(frozen=True)
class Placement:
    bits: int
    grid: Grid
    sites: dict             # (row, column) of the whole grid: net

    def nets(self, side):
        return nets(self.bits, side)

    def sites_of(self, net):
        found = sorted(site for site, name in self.sites.items() if name == net)
        if not found:
            raise PlacementError(f"net {net!r} has no site in the array")
        return found

    def centre(self, side):
        """Centre of one half in grid indices, as (column, row)."""
        check_side(side)
        first = 1 if side == "p" else self.grid.middle + 1
        return first + (self.grid.half_columns - 1) / 2, 1 + (self.grid.rows - 1) / 2

    def spread(self, net):
        """Mean dx² and dy² of a net's units from its half's centre, in site pitches squared."""
        side = side_of(net)
        centre_x, centre_y = self.centre(side)
        found = self.sites_of(net)
        mean_x = sum((column - centre_x) ** 2 for _, column in found) / len(found)
        mean_y = sum((row - centre_y) ** 2 for row, _ in found) / len(found)
        return mean_x, mean_y


def nets(bits, side):
    """Bottom-plate nets of one side, MSB first, then the dummy LSB."""
    check_side(side)
    prefix = PREFIXES[side]
    return tuple(f"{prefix}{bit}" for bit in range(bits - 1, -1, -1)) + (f"{prefix}d",)


def check_side(side):
    if side not in PREFIXES:
        raise PlacementError(f"side {side!r} is neither p nor n")


def side_of(net):
    for side, prefix in PREFIXES.items():
        if isinstance(net, str) and net.startswith(prefix):
            return side
    raise PlacementError(f"net {net!r} is not a bottom plate of the array")


def check_whole(name, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise PlacementError(f"{name} = {value!r} must be a whole number")
    if value < 1:
        raise PlacementError(f"{name} = {value} is not positive")


def half(bits, rows, half_columns):
    """Net of each site of the P half as {(row, column): net}, in the half's own indices."""
    table = {}

    # CENTRE SITES
    # Bit 0 and the dummy LSB have one unit each and an even half has no centre site, so each sits half a pitch
    # off the centre in x and in y, on the diagonal across from bit 1. Only the two of them together are centred.
    low_row, low_column = rows // 2 - 1, half_columns // 2 - 1
    table[(low_row, low_column)] = table[(low_row + 1, low_column + 1)] = "bp1"
    table[(low_row, low_column + 1)] = "bp0"
    table[(low_row + 1, low_column)] = "bpd"

    # PAIRS BY DISTANCE
    # Each pair is a site of the upper half and its point image. Offsets are doubled so that they stay whole, and
    # pairs at one distance stand from +x round to -x, which settles every tie below.
    pairs = []
    for row in range(rows // 2, rows):
        for column in range(half_columns):
            if (row, column) not in table:
                offset_x, offset_y = 2 * column - (half_columns - 1), 2 * row - (rows - 1)
                pairs.append((offset_x ** 2 + offset_y ** 2, -offset_x, offset_y, row, column))
    pairs.sort()

    # LARGEST-REMAINDER INTERLEAVE
    # The bit with the largest deficit of its share takes a pair at the nearest distance left. Among the pairs at
    # that distance it takes the one that keeps its sums of x² - y² and 2xy nearest zero, so that a gradient along
    # x, along y or across the diagonal loads each bit alike, and not only a radial one.
    shares = {bit: 2 ** (bit - 1) for bit in range(bits - 1, 1, -1)}
    given = dict.fromkeys(shares, 0)
    moments = dict.fromkeys(shares, (0, 0))
    total = len(pairs)
    for index in range(1, total + 1):
        bit = max(shares, key=lambda bit: shares[bit] * index - given[bit] * total)
        nearest = [pair for pair in pairs if pair[0] == pairs[0][0]]
        pair = min(nearest, key=lambda pair: unbalance(moments[bit], pair))
        pairs.remove(pair)

        _, negative_x, offset_y, row, column = pair
        given[bit] += 1
        moments[bit] = (moments[bit][0] + negative_x ** 2 - offset_y ** 2,
                        moments[bit][1] - 2 * negative_x * offset_y)
        table[(row, column)] = table[(rows - 1 - row, half_columns - 1 - column)] = f"bp{bit}"
    return table


def unbalance(moment, pair):
    _, negative_x, offset_y, _, _ = pair
    along = moment[0] + negative_x ** 2 - offset_y ** 2
    across = moment[1] - 2 * negative_x * offset_y
    return along ** 2 + across ** 2


def place(bits, rows, half_columns):
    """Common-centroid placement of both halves in the whole grid, with the ring and the middle column at vss."""
    for name, value in (("bits", bits), ("rows", rows), ("half_columns", half_columns)):
        check_whole(name, value)
    for name, value in (("rows", rows), ("half_columns", half_columns)):
        if value % 2:
            raise PlacementError(f"{name} = {value} is odd, so the half has no centre between sites")

    # The bit-length test comes first so that a huge bit count never builds 2**bits.
    units = rows * half_columns
    if units.bit_length() != bits + 1 or units != 2 ** bits:
        raise PlacementError(f"bits = {bits} does not fit a {rows} x {half_columns} half: 2**{bits} units "
                             f"against {units} sites")

    grid = Grid(rows, half_columns)
    sites = dict.fromkeys(grid.dummy_sites(), VSS)
    for (row, column), net in half(bits, rows, half_columns).items():
        sites[(row + 1, column + 1)] = net
        sites[(row + 1, grid.total_columns - 2 - column)] = PREFIXES["n"] + net[len(PREFIXES["p"]):]
    return Placement(bits, grid, dict(sorted(sites.items())))

