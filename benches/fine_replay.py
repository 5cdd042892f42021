"""Pieces that the fine-phase decks' generators share: select lines and the sample phase."""


def edge(n):
    """Time of the logic's outputs after rising edge n of the replay, te being edge 0."""
    return f"te+{n}*20n+tclkq"


def select(levels):
    """pwl of a select line from (edge, level) changes, with the level before the first edge."""
    first = levels[0][1]
    points = [f"0 {{vdd*{first}}}"]
    previous = first
    for n, level in levels[1:]:
        if level != previous:
            points.append(f"{{{edge(n)}}} {{vdd*{previous}}} {{{edge(n)}+tedge}} {{vdd*{level}}}")
            previous = level
    return f"pwl({' '.join(points)})"


def supply_and_trim():
    return [
        "vdd vdd 0 {vdd}",
        "vlo lo 0 0",
    ] + [f"vtrim{bit} tr{bit} 0 {{vdd*(floor(trim/{2 ** bit})-2*floor(trim/{2 ** (bit + 1)}))}}"
         for bit in range(4)]


def clock_and_strobes():
    """The clock and the sample phase's strobes as the logic runs them."""
    return [
        "* clock: rising edges at 10 ns + 20 ns n, 200 ps edges, through 50 ohm",
        "vclk clk_s 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)",
        "rclk clk_s clk 50",
        "",
        "* sample phase as the logic runs it, each strobe 0.5 ns after a rising edge; each pixel's 10 kohm",
        "* source moves to its signal level at 260 ns",
        "vaz1 az1_s 0 pwl(0 {vdd} 190.5n {vdd} 190.7n 0)",
        "raz1 az1_s az1 50",
        "vaz2 az2_s 0 pwl(0 {vdd} 210.5n {vdd} 210.7n 0)",
        "raz2 az2_s az2 50",
        "vclp clp_s 0 pwl(0 {vdd} 230.5n {vdd} 230.7n 0)",
        "rclp clp_s clp 50",
        "vshs shs_s 0 pwl(0 {vdd} 390.5n {vdd} 390.7n 0)",
        "rshs shs_s shs 50",
    ]


def pixel(name, level):
    """A pixel's 10 kohm source, from the reset level to its signal level at 260 ns."""
    return [f"vpix{name} pix{name}_s 0 pwl(0 {{vrst}} 260n {{vrst}} 280n {{{level}}})",
            f"rpix{name} pix{name}_s pix{name} 10k"]


def coarse_selects():
    """The coarse tap selects: 31 until edge 0, then co+1, co (the trip), and from edge 2, which
    reads the trip and opens the holds, co-1 to co-3; from edge 5 the ramp is back at tap 31."""
    sequence = ["31", "co+1", "co", "co-1", "co-2", "co-3", "31"]
    lines = []
    for tap in range(32):
        points = [f"0 {{vdd*({tap}=={sequence[0]})}}"]
        for n in range(1, len(sequence)):
            at = edge(n - 1)
            points.append(f"{{{at}}} {{vdd*({tap}=={sequence[n - 1]})}} {{{at}+tedge}} {{vdd*({tap}=={sequence[n]})}}")
        lines.append(f"vsc{tap} sc{tap}_s 0 pwl({' '.join(points)})")
        lines.append(f"rsc{tap} sc{tap}_s sc{tap} {{rsrc}}")
    return lines


def saves(nodes, per_line=12):
    return ["save " + " ".join(nodes[start:start + per_line]) for start in range(0, len(nodes), per_line)]
