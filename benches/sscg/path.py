from . import measure, spice
from .stimulus import bits, levels, steps

BIAS_CURRENT = 10e-6
LOAD_FARADS = 100e-15
VCTRL_LOW = 0.5
VCTRL_HIGH = 1.2
VCTRL_PRESET = 0.85
BALANCE_CENTRE = 8
RUN_RELEASE = 1e-9
START_TIME = 5e-9
CYCLES = 18
SKIPPED_EDGES = 4


def oscillator_deck(band, vctrl, spread_on=0, triangle="", stop=40e-9, ratio=32, analysis=None, probes=False,
                    ring_run=1, step=25e-12, lean=False):
    """The oscillator path with its real loads: bias, V-I, summer, triangle generator, ring, shaper,
    buffer into 100 fF, and the divider held still as the shaper's load. vctrl is the filter's node,
    forced by the bench. triangle replaces the idle triangle generator's codes when given. With probes,
    zero-volt ammeters sit in i_copy, mod_p and mod_n between the summer and the triangle generator.
    lean replaces the idle triangle generator by its input diode alone, for the many tuning runs."""
    codes = [("enable", 1), ("spread_on", spread_on), ("divider_run", 0)]
    codes += bits("band", band, 5) + bits("ratio", ratio, 6)
    if not triangle:
        codes += [("ramp_up", 0), ("triangle_run", 0), ("centre", 1), ("triangle_strobe", 0)]
        codes += bits("depth", 0, 6) + bits("balance", BALANCE_CENTRE, 4)
    if probes:
        probe_lines = "Vcopy_probe i_copy_t i_copy 0\nVmod_p_probe mod_p mod_p_t 0\nVmod_n_probe mod_n mod_n_t 0"
        copy_net, mod_nets = "i_copy_t", "mod_p_t mod_n_t"
    else:
        probe_lines, copy_net, mod_nets = "", "i_copy", "mod_p mod_n"
    options = ".option method=trap xmu=0.49" if not ring_run else ".option method=trap"
    # The ring is released from its stopped state at 1 ns, so it starts at once and the same way every run.
    run_line = steps("run", [RUN_RELEASE], 0) if ring_run else levels([("run", 0)])
    if lean:
        triangle_block = f"XMcopy_diode {copy_net} {copy_net} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=32"
    else:
        triangle_block = (f"Xtriangle {copy_net} ramp_up triangle_run centre depth5 depth4 depth3 depth2 depth1 depth0\n"
                          f"+ balance3 balance2 balance1 balance0 triangle_strobe {mod_nets} beyond vdd 0 triangle_generator")
    if analysis is None:
        analysis = f"""
.tran 10p {stop:.4e} 0 {step:.3e}
.control
run
wrdata clk.txt v(clk)
meas tran supply avg i(vdd) from={stop / 2:.4e} to={stop:.4e}
print supply
.endc"""
    return f"""
{options}
Vdd vdd 0 {{vdd}}
Vbench vbench 0 {{vdd}}
Ibias vbench bias_in {BIAS_CURRENT}
Vvctrl vctrl 0 {vctrl}
Vhalf ref_half 0 0
{levels(codes)}
{run_line}
{triangle}

Xbias bias_in enable bias_pump bias_vi preset_level vdd 0 bias
Rpump_load vdd bias_pump 50k
Xvi vctrl i_vi enable bias_vi vdd 0 vi_converter
Xsummer i_vi mod_p mod_n spread_on bias_p bias_n i_copy enable vdd 0 current_summer
{probe_lines}
{triangle_block}
Xring bias_p bias_n band4 band3 band2 band1 band0 run phase1 phase2 phase3 vdd 0 ring_oscillator
Xshaper phase1 phase2 phase3 clk vdd 0 edge_shaper
Xbuffer clk clk_out vdd 0 output_buffer
Cload clk_out 0 {LOAD_FARADS}
Xdivider clk ref_half ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 divider_run feedback vdd 0 divider

{analysis}
"""


def frequency(corner, name, band, vctrl, figures=(), expected=None, **options):
    """Frequency of the shaper's clock at one band and vctrl.

    The first four edges after 5 ns are left out as the ring's start. With an expected frequency the run
    lasts about eighteen of its cycles, and once more twice as long if that left fewer than ten edges.
    """
    if expected is not None:
        options["stop"] = START_TIME + CYCLES / expected
    for attempt in range(2):
        values, folder = spice.run(name, f"oscillator path {name}", corner,
                                   oscillator_deck(band, vctrl, **options), ["supply", *figures], minutes=10)
        data = measure.read_columns(folder / "clk.txt", 2)
        edges = measure.rising_edges(data[:, 0], data[:, 1], corner.vdd / 2)
        edges = edges[edges > START_TIME][SKIPPED_EDGES:]
        if edges.size >= 10 or expected is None:
            break
        options["stop"] = 2 * options["stop"]
    f = measure.frequency(edges)
    return (f, values) if figures else f


def band_search(corner, target):
    """Five-step binary band search at the preset vctrl, as the logic runs it (band 0 is fastest)."""
    band = 0
    for bit in reversed(range(5)):
        trial = band | (1 << bit)
        f = frequency(corner, f"{corner.name}_band_{trial}", trial, VCTRL_PRESET, lean=True, expected=target)
        print(f"band trial {trial} at {corner.name}: {f / 1e6:.2f} MHz")
        if f >= target:
            band = trial
    return band
