import math
import os
from dataclasses import dataclass

import numpy as np

from spenra.measure import crossing_time, read_columns

SPECTRUM = "noise_spectrum.txt"
WINDOW = "noise_window.txt"
BIAS = "noise_bias.txt"

SPECTRUM_NAMES = ("frequency", "inoise_spectrum")
WINDOW_NAMES = ("time", "v(ck)", "v(xp)", "v(xn)",
                "@n.xwindow.xcomparator.xinputp.nsg13_lv_nmos[gm]", "@n.xwindow.xcomparator.xinputn.nsg13_lv_nmos[gm]")
BIAS_NAMES = ("fall", "hold", "gm_p", "gm_n", "current_p", "current_n", "tail", "vth")


@dataclass(frozen=True)
class Estimate:
    density: float
    window: float
    sigma: float
    gm_fraction: float


def deck(header, netlist, root):
    fixture = os.path.join(root, "benches", "fixture.sp")
    return f"""comparator input-referred noise at its integration bias, with its integration window
.include {header}
.include {netlist}
.include {fixture}
.param vcm=0.7 hold=1.0

* sparse solver, since ngspice runs no .noise under klu
.options sparse

* supplies
vdd vdd 0 {{vdd}}
xtie vdd lo hi bench_tie

* latch threshold
* the window ends when xp and xn have fallen by the gate-source voltage at which a latch
* nmos, gate and drain at vdd and source that far below, carries 100 nA a square
xprobe vdd vdd probe 0 sg13_lv_nmos w=4.7u l=0.25u ng=1 as=1.41p ad=1.41p ps=10u pd=10u
iprobe probe 0 1.88u

* comparator as in a slice
* trim dac at code 32 with its own bias, and the output loads of the trim bench
.subckt loaded vdd ck inp inn xp xn lo hi
xcomparator vdd 0 ck inp inn dp dn dpb dnb xp xn comparator
xreference vdd ibias bench_bias
xbias vdd 0 ibias lo nbias bias
xtrim vdd 0 nbias ck lo lo lo lo lo hi xp xn trim_dac
xloadp dp 0 cap_cmim w=3.11u l=3.11u
xloadn dn 0 cap_cmim w=3.11u l=3.11u
xloadpb dpb 0 cap_cmim w=2.25u l=2.25u
xloadnb dnb 0 cap_cmim w=2.25u l=2.25u
.ends

* noise bench
* ck held high and xp and xn held at mid-window through the trim dac's pins; the holding
* sources' currents are the output, because these are what integrate on xp and xn
* the 50 ohm are noiseless, since the top plates float while the comparator decides and
* their sampled noise belongs to the sampler
* top plates of 780 fF, 96 units of 8.1 fF
xclocknoise cknoise lo vdd 0 sg13g2_inv_4
vnoisep sourcenp 0 dc {{vcm}} ac 1
vnoisen sourcenn 0 dc {{vcm}}
rnoisep sourcenp inpnoise 50 noisy=0
rnoisen sourcenn innnoise 50 noisy=0
xplatenp inpnoise 0 cap_cmim w=22.75u l=22.75u
xplatenn innnoise 0 cap_cmim w=22.75u l=22.75u
xnoise vdd cknoise inpnoise innnoise heldp heldn lo hi loaded
vholdp heldp 0 {{hold}}
vholdn heldn 0 {{hold}}
hsensep sensep 0 vholdp 1
hsensen sensen 0 vholdn 1

* window bench
vclock clock_bar 0 pwl(0 {{vdd}} 0.3n {{vdd}} 0.33n 0)
xclock ck clock_bar vdd 0 sg13g2_inv_4
vsourcep sourcep 0 {{vcm}}
vsourcen sourcen 0 {{vcm}}
rsourcep sourcep inp 50
rsourcen sourcen inn 50
xplatep inp 0 cap_cmim w=22.75u l=22.75u
xplaten inn 0 cap_cmim w=22.75u l=22.75u
xwindow vdd ck inp inn xp xn lo hi loaded

.control
set wr_singlescale
set wr_vecnames

* integration bias
op
let fall = v(vdd) - v(probe)
let hold = v(vdd) - fall / 2
alter vholdp dc = $&hold
alter vholdn dc = $&hold
op
let fall = v(vdd) - v(probe)
let hold = v(heldp)
let gm_p = @n.xnoise.xcomparator.xinputp.nsg13_lv_nmos[gm]
let gm_n = @n.xnoise.xcomparator.xinputn.nsg13_lv_nmos[gm]
let current_p = @n.xnoise.xcomparator.xinputp.nsg13_lv_nmos[ids]
let current_n = @n.xnoise.xcomparator.xinputn.nsg13_lv_nmos[ids]
let tail = @n.xnoise.xcomparator.xtail.nsg13_lv_nmos[ids]
let vth = @n.xprobe.nsg13_lv_nmos[vth]
echo fall hold gm_p gm_n current_p current_n tail vth > {BIAS}
echo $&fall $&hold $&gm_p $&gm_n $&current_p $&current_n $&tail $&vth >> {BIAS}

* input-referred density
noise v(sensep,sensen) vnoisep dec 10 1meg 20g
* the spectra are in the plot before the integrated totals
setplot previous
wrdata {SPECTRUM} inoise_spectrum

* window
save ck xp xn @n.xwindow.xcomparator.xinputp.nsg13_lv_nmos[gm] @n.xwindow.xcomparator.xinputn.nsg13_lv_nmos[gm]
tran 1p 1n
wrdata {WINDOW} v(ck) v(xp) v(xn) @n.xwindow.xcomparator.xinputp.nsg13_lv_nmos[gm] @n.xwindow.xcomparator.xinputn.nsg13_lv_nmos[gm]
.endc
.end
"""


def floor(frequency, density):
    # the lowest point of the input-referred spectrum, above the 1/f corner and below the
    # rise from the induced gate noise and the plate's pole; 1/f noise is left out, as the
    # trim search recalibrates slow drift on every wake
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency does not rise")
    if np.any(density <= 0):
        raise ValueError("density is not positive")
    lowest = int(np.argmin(density))
    if lowest in (0, len(density) - 1):
        raise ValueError(f"no floor in the density between {frequency[0]:.3g} and {frequency[-1]:.3g} Hz")
    return float(frequency[lowest]), float(density[lowest])


def integration(time, clock, common, vdd, fall):
    start = crossing_time(time, clock, vdd / 2, "rise")
    try:
        end = crossing_time(time, common, vdd - fall, "fall", after=start)
    except ValueError:
        raise ValueError(f"the common mode of xp and xn never falls {fall * 1e3:.0f} mV below vdd") from None
    return start, end


def mean_over(time, wave, start, end):
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    return float(np.trapezoid(np.interp(points, time, wave), points) / (end - start))


def estimate(directory, vdd):
    # one integration window of white noise, sigma^2 = S / (2 T); the latch's own noise
    # after its nmos turn on, and the pair's further integration while it regenerates, are
    # left out, as is the top plates' sampled noise
    spectrum = read_columns(os.path.join(directory, SPECTRUM), SPECTRUM_NAMES)
    _, density = floor(spectrum["frequency"], spectrum["inoise_spectrum"])

    bias = {name: values[0] for name, values in read_columns(os.path.join(directory, BIAS), BIAS_NAMES, rows=1).items()}
    if not 0 < bias["fall"] < vdd:
        raise ValueError(f"latch threshold of {bias['fall']:.3f} V is outside 0 to vdd")
    if not (bias["gm_p"] > 0 and bias["gm_n"] > 0):
        raise ValueError("the input pair has no gm at the held bias")

    record = read_columns(os.path.join(directory, WINDOW), WINDOW_NAMES)
    time = record["time"]
    common = (record["v(xp)"] + record["v(xn)"]) / 2
    start, end = integration(time, record["v(ck)"], common, vdd, bias["fall"])
    window = end - start

    # the pair's mean gm over the window against its gm at the held bias, which the
    # density assumes for the whole window
    gm = (record[WINDOW_NAMES[4]] + record[WINDOW_NAMES[5]]) / 2
    fraction = mean_over(time, gm, start, end) / ((bias["gm_p"] + bias["gm_n"]) / 2)
    return Estimate(density, window, density / math.sqrt(2 * window), fraction)
