EDGE = 100e-12
SOURCE_OHMS = 100


def bits(name, value, width):
    """Node names and levels of a binary code, MSB first, as the blocks' bus ports are ordered."""
    if not 0 <= value < 2 ** width:
        raise ValueError(f"{name} = {value} does not fit {width} bits")
    return [(f"{name}{bit}", (value >> bit) & 1) for bit in reversed(range(width))]


def levels(assignments):
    """Static logic levels, each from a kit inverter driven by a bench source (output = NOT input)."""
    lines = []
    for node, level in assignments:
        lines.append(f"V{node}_in {node}_in 0 {{{0 if level else 'vdd'}}}")
        lines.append(f"X{node}_drive {node}_in 0 0 vbench vbench {node} sky130_fd_sc_hd__inv_1")
    return "\n".join(lines)


def clock(node, period, delay, high=None, edge=EDGE):
    """A bench clock through a real source impedance and two kit inverters."""
    high = period / 2 if high is None else high
    return "\n".join([
        f"V{node}_source {node}_source 0 pulse(0 {{vdd}} {delay:.6e} {edge:.3e} {edge:.3e} {high - edge:.6e} {period:.6e})",
        f"R{node}_source {node}_source {node}_r {SOURCE_OHMS}",
        f"X{node}_first {node}_r 0 0 vbench vbench {node}_b sky130_fd_sc_hd__inv_2",
        f"X{node}_second {node}_b 0 0 vbench vbench {node} sky130_fd_sc_hd__inv_4",
    ])


def steps(node, events, start_level, edge=EDGE):
    """A logic signal that toggles at the given times, through a source impedance and two kit inverters."""
    points = [(0.0, start_level)]
    level = start_level
    for time in sorted(events):
        points.append((time, level))
        level = 1 - level
        points.append((time + edge, level))
    pwl = " ".join(f"{time:.6e} {{{'vdd' if value else 0}}}" for time, value in points)
    return "\n".join([
        f"V{node}_source {node}_source 0 pwl({pwl})",
        f"R{node}_source {node}_source {node}_r {SOURCE_OHMS}",
        f"X{node}_first {node}_r 0 0 vbench vbench {node}_b sky130_fd_sc_hd__inv_1",
        f"X{node}_second {node}_b 0 0 vbench vbench {node} sky130_fd_sc_hd__inv_1",
    ])


def edge_train(node, edges, high, edge=EDGE):
    """A clock with arbitrary rising-edge times and a fixed high time, through two kit inverters."""
    points = [(0.0, 0)]
    for time in edges:
        points += [(time, 0), (time + edge, 1), (time + high, 1), (time + high + edge, 0)]
    pwl = " ".join(f"{time:.6e} {{{'vdd' if value else 0}}}" for time, value in points)
    return "\n".join([
        f"V{node}_source {node}_source 0 pwl({pwl})",
        f"R{node}_source {node}_source {node}_r {SOURCE_OHMS}",
        f"X{node}_first {node}_r 0 0 vbench vbench {node}_b sky130_fd_sc_hd__inv_2",
        f"X{node}_second {node}_b 0 0 vbench vbench {node} sky130_fd_sc_hd__inv_4",
    ])
