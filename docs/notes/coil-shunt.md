# The coil shunt MX: the stress fallback (review R14, review case S1)

Runs named here are `signoff sim signoff/mbar.toml BENCH --corner C` on copies of the
tree that differ from the commit named only where the text says (2026-12-25). They
were made before the gate bias was redesigned (mbar_gbias as in commit 249e85e: the
3 mm replica at 50 nA), on the core with the 7.0 pF coupling capacitors of that commit.

## Why

With the coupling capacitors raised for review R13 (k 0.51 / 0.53 / 0.48 at code 10),
k_eff at fast rose from 0.36 to 0.41, and the switches' drain-gate peak at ff/105 C,
2.4 V, 100 uA rose with it: `stress --corner fast` gave **3.303 V** (row 3.3 V; 3.251 V
on the older core). The peak is VOUT's ripple peak plus Va (1 + k_eff) less V_GB
("MBAR architecture", "Device stress"): with 4 mA of surplus in the VOUT shunt, the
rectifier still carries the whole surplus in 27 MHz pulses into 400 pF (ripple 0.26 V)
and Va stands 0.25 V above VOUT.

## What

MX, an sg13_hv NMOS from LA to LB with its gate on SG (spice/mbar_core.spice), the
architecture's first fallback. While the clamp sinks, it loads the tank itself: the
surplus never passes the switches, so Va and VOUT's ripple fall together. Its source is
whichever coil end is low, held near VSS by the conducting switch, so it sees the same
gate drive as the VOUT shunt MS. Its drain-source voltage reaches the coil ends' peak,
about 2.7 V at 2.4 V amplitude, so its length is at least the 0.6 um at which the kit
rates sg13_hv NMOS for 3.3 V ("Notes on the tools and the kit", IHP SG13G2).

`stress --corner fast` (vdd 2.4):

| core | max_pair_v | ripple_v | va_v | shunt MS current |
|---|---|---|---|---|
| no MX | 3.303 V | 0.259 V | 1.486 V | 4.00 mA |
| MX 600 / 0.6 um | 3.157 V | 0.157 V | 1.405 V | 1.79 mA |
| MX 1000 / 0.6 um | 3.125 V | 0.135 V | 1.387 V | 1.39 mA |
| MX 1000 / 1.2 um | 3.185 V | 0.186 V | 1.420 V | 2.08 mA |

## What it costs: PCE at fast

At the `pce` point (1.2 V, 1 kohm) the clamp idles with SG at its low end, 0.33 V at
ff/105 C, and VOUT's 0.12 V ripple reaches SG through the Miller capacitor almost
whole. MX sees up to 2.4 V drain-source there and leaks. `pce --corner fast`:

| core | PCE | VOUT |
|---|---|---|
| no MX | 85.7 % | 1.201 V |
| MX 1000 / 0.6 um, gate on SG | 80.9 % | 1.204 V |
| MX 1000 / 0.6 um, gate through 200 kohm of rhigh from SG | 82.7 % | 1.208 V |
| MX 1000 / 1.2 um, gate on SG | 83.0 % | 1.200 V |

Half the loss is the ripple on SG (the filtered gate recovers it), half the idle level.
At tt and slow the shunts' thresholds are 0.13 to 0.24 V higher and the loss is small.
Chosen: 1000 / 0.6 um, gate on SG: the most stress margin (3.125 V) and no resistor in
the drawn core, for 4.9 points of PCE at fast, where the pce row has some 10 points of
margin and no row is stated; at tt and slow its leakage is small. A 1.2 um channel (or
a filtered gate) would take half of that loss back for 60 mV of stress margin; the
sign-off run gives the figures of the final circuit (README).

## The amplitude step from idle (amp_step_stress), attempts 2 and 3

Attempt 1 is docs/notes/clamp.md, section 6 (3.595 to 3.705 V). `amp_step --corner tt
--at vdd=2.4` on the core of commit 249e85e (90 us bench, step at 40 us):

| attempt | change | vdg_peak_v | VOUT peak in the step |
|---|---|---|---|
| - | new capacitors, no MX | 3.586 V | 1.740 V |
| 2 | MX 600 / 0.6 um on SG | 3.528 V | 1.712 V |
| 3 | MX 1000 / 0.6 um and the Miller capacitor CC doubled to 20 pF | 3.484 V | 1.692 V |

Neither comes near 3.3 V. The shunts act only once SG has risen from its idle 0.13 V to
about 0.8 V, and the fast path moves SG by CC/(CC + C_SG) of VOUT's rise: 0.9 with MS
alone, 0.76 with MX's gate added, which is why doubling CC gave 44 mV back. VOUT must
therefore overshoot by some 0.5 V before any shunt takes the surplus, and the tank rings
up in about 0.5 us, far faster than a 2 uA OTA slews 10 pF (0.2 V/us). What would close
it is a path from VOUT to the shunts with gain at MHz rates and no idle current, which
neither fallback gives: the gate bias that rises while the shunt conducts acts through
the gates' 300 kohm returns (a few microseconds), and the coil shunt hangs on the same
slow SG. The row stays in signoff/pending with its best figure and this analysis; CC
stays 10 pF (a 13,000 um^2 MIM for 44 mV is not worth it in the core's floorplan).

## After the gate-bias redesign: the step is worse, attempt 4

The window's gate bias (spice/mbar_gbias.spice, docs/notes/gate-bias.md) put V_GB at
its PCE optimum: 0.18 V at slow where the replica diode gave 0.48 V. The switches'
drain-gate voltage carries -V_GB, and the better-biased rectifier idles VOUT at 1.16 V
(1.06 V before) at the step's 1.25 V start, so the step from idle overshoots further.
The sign-off run of the merged tree (`make signoff`, 2026-12-25, the extracted core)
gives amp_step_stress 3.35 V (fast, 1.8 V) to **4.22 V** (slow, 2.4 V); VOUT peaks at
1.86 V at slow. The stress, load_step and clamp rows, judged in steady state and after
a load release, hold (3.13 V and 3.24 V at worst).

Attempt 4, the architecture's other fallback, a gate bias that rises while the shunt
conducts: an NMOS across the gate bias's drop resistor RD (4 / 0.6 um, gate on SG), which
lifts V_GB by up to the 0.54 V drop once SG passes GB + Vth. `amp_step --corner slow
--at vdd=2.4` on a copy of the tree: **4.208 V** against 4.215 V; PCE at fast unchanged
(83.13 %). The step's peak comes 0.7 us after the step, while the gates' DC level
follows GB through 50 kohm and some 25 pF (1.25 us), and SG reaches GB + Vth only as the
peak arrives: the lift comes too late. Not kept.

So the row stays open, with four recorded attempts; its best figure is attempt 3's
3.48 V at tt before the gate bias's redesign, and 4.22 V at slow after it (4.15 V with
the gate resistors of rhigh, 3.35 to 4.15 V over the corners and amplitudes: `make
test`, 2026-12-25). What would close
it is named above: a path from VOUT to the shunts with gain at MHz rates and no idle
current. The review table (doc/design_review.rst, S1) carries it.
