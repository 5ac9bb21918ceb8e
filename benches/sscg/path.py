from . import measure, spice
from .stimulus import bits, levels

BIAS_CURRENT = 10e-6
LOAD_FARADS = 100e-15
VCTRL_LOW = 0.5
VCTRL_HIGH = 1.2
VCTRL_PRESET = 0.85
BALANCE_CENTRE = 8


def oscillator_deck(band, vctrl, spread_on=0, triangle="", stop=40e-9, ratio=32, analysis=None, probes=False,
                    ring_run=1, step=25e-12):
    """The oscillator path with its real loads: bias, V-I, summer, triangle generator, ring, shaper,
    buffer into 100 fF, and the divider held still as the shaper's load. vctrl is the filter's node,
    forced by the bench. triangle replaces the idle triangle generator's codes when given. With probes,
    zero-volt ammeters sit in i_copy, mod_p and mod_n between the summer and the triangle generator."""
    codes = [("enable", 1), ("spread_on", spread_on), ("run", ring_run), ("divider_run", 0)]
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
{triangle}

Xbias bias_in enable bias_pump bias_vi preset_level vdd 0 bias
Rpump_load vdd bias_pump 50k
Xvi vctrl i_vi enable bias_vi vdd 0 vi_converter
Xsummer i_vi mod_p mod_n spread_on bias_p bias_n i_copy enable vdd 0 current_summer
{probe_lines}
Xtriangle {copy_net} ramp_up triangle_run centre depth5 depth4 depth3 depth2 depth1 depth0
+ balance3 balance2 balance1 balance0 triangle_strobe {mod_nets} beyond vdd 0 triangle_generator
Xring bias_p bias_n band4 band3 band2 band1 band0 run phase1 phase2 phase3 vdd 0 ring_oscillator
Xshaper phase1 phase2 phase3 clk vdd 0 edge_shaper
Xbuffer clk clk_out vdd 0 output_buffer
Cload clk_out 0 {LOAD_FARADS}
Xdivider clk ref_half ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 divider_run feedback vdd 0 divider

{analysis}
"""


def frequency(corner, name, band, vctrl, figures=(), **options):
    """Frequency of the shaper's clock at one band and vctrl, from the last two thirds of the run."""
    values, folder = spice.run(name, f"oscillator path {name}", corner,
                               oscillator_deck(band, vctrl, **options), ["supply", *figures], minutes=10)
    if figures:
        return frequency_of(corner, folder), values
    return frequency_of(corner, folder)


def frequency_of(corner, folder):
    data = measure.read_columns(folder / "clk.txt", 2)
    edges = measure.rising_edges(data[:, 0], data[:, 1], corner.vdd / 2)
    late = edges[edges > data[-1, 0] / 3]
    return measure.frequency(late)
