# Device tables

The sizer takes its device data from tables that the project builds itself, for sg13_lv_nmos and sg13_lv_pmos at every condition of the specifications. `make tables` runs `python3 -m bowbuffer_sizer tables specs/trim_2p.toml specs/trim_5p.toml`, which writes one compressed NumPy file per device and condition into build/tables. The tables are rebuilt in CI and never committed.

## Sweeps

A condition is a process corner of cornerMOSlv.lib at a temperature. The tables cover every corner of the specifications and, in addition, the typical process at each of their temperatures, because the hand equations follow the typical device from −40 °C to 125 °C. For the two locked specifications that gives eleven conditions and 22 tables.

Each ngspice run holds one single-finger device for every finger width and length, all sharing gate, drain and bulk, at one source-bulk voltage. It steps VGS from 0 to 1.2 V in 10 mV steps at each VDS and writes the operating-point values that PSP reports into a binary raw file. One more run per device and condition gives the edge capacitance described below.

| Axis | Values |
|---|---|
| finger width (µm) | 0.15, 0.3, 0.5, 1, 2, 5 |
| length (µm) | 0.13, 0.16, 0.2, 0.25, 0.3, 0.4, 0.5, 0.7, 1, 1.4, 2, 2.8, 4, 5.6, 8, 10, 14, 20, 28 |
| VSB (V) | 0, 0.15, 0.3, 0.45, 0.6 |
| VDS (V) | 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.6, 0.8, 1, 1.2 |
| VGS (V) | 0 to 1.2 in steps of 10 mV |

The lengths of 14, 20 and 28 µm are there for the load-mirror attempts in "The Miller sizer", section "What the topology cannot reach". The sizer's own ranges stop at 10 µm, and so does the noise characterisation, so a design with a longer device can be searched but has no noise prediction.

Finger width is an axis of its own. At equal current density the kit's VGS moves by up to 36 mV for the NMOS and 23 mV for the PMOS between finger widths of 0.15 and 5 µm (tests/test_tables.py prints both, and these are from its run on commit a3a6ad4), and the prediction test will hold each device's VGS to 8 mV. Devices with several fingers scale exactly with the finger count in current, so one finger per width is enough.

Every run has its own folder under build/tables/runs, with the kit's .spiceinit and one ngspice thread. The runs are spread over the cores that the process may use (`--jobs` sets the count). The raw files are deleted once they have been read, and the decks and logs stay.

## Quantities

| Name | Meaning | Stored as |
|---|---|---|
| id | drain current | A per µm of width |
| gm, gds, gmb | transconductance, output conductance, body transconductance | S per µm |
| cgg | whole gate capacitance, PSP's cgg plus both overlaps | F per µm, part that grows with each finger |
| cgd | gate-drain capacitance with its overlap | F per µm, part that grows with each finger |
| cgg_edge, cgd_edge | capacitance that a device has once, whatever its finger count | F per µm of finger width |
| vth, vdsat | threshold and saturation voltage | V |

PMOS values are stored as magnitudes. The convention is stated beside the grid in bowbuffer_sizer/tables.py.

The kit divides the outer fringe capacitance by the finger count, so a device carries the fringe of one finger however many it has. Read from one-finger data at L 0.5 µm and 100 nA/µm, a four-finger NMOS would show 34 % too much Cgd and 17 % too much Cgg (tests/test_tables.py prints both, and these are from the same run). The builder therefore runs one finger and two fingers of every width and length at one bias and keeps the difference as the edge. That edge does not move with bias, and the four-finger check below is made at another bias.

## Lookups

`tables.load_for(folder, model, process, temp)` reads a table and refuses a missing, truncated or garbled file with a message that names it. It also refuses a table in which id, gds or cgg is not positive at some point, because a lookup divides by each, and names the quantity and the first such point. `Table.curve(length, vds, vsb, finger_width, fingers)` interpolates to one device and bias and returns every quantity against VGS. It interpolates in the logarithm of finger width and length, and linearly in VSB and VDS. The current goes through its logarithm, and gm, gds and gmb go as shares of the current, because those ratios stay smooth where currents span decades. The share of gds goes through its logarithm too, because near the knee gds falls exponentially with VDS. A straight blend read the diodes' gds further off in a scratch prediction test of an earlier candidate design, which was not kept. With the logarithm the worst gds error in the prediction test of the .ci/run of a3a6ad4 is −18.97 %, for the bias diode mb at ff_hot, 0.95 of its tolerance.

`Table.lookup(..., density=...)` finds the VGS for a current density, and `Table.lookup(..., gm_id=...)` for a gm/ID. The gm/ID lookup works on the branch above the gm/ID peak only, and it refuses a gm/ID above 90 % of the peak, because the curve is too flat there to fix a bias. A weakly inverted device must therefore be looked up by current density. A lookup refuses any value outside the swept range on every axis.

The figures in doc/tables show gm/ID against current density, the intrinsic gain gm/gds and fT against gm/ID, for both devices at the typical process and at −40, 27 and 125 °C. `make plots` draws them.

## Checks

tests/test_tables.py checks the files and the lookups. Weak-inversion gm/ID must lie between 1/(1.7 UT) and 1/UT at every condition and length. At equal current density the PMOS VGS must exceed the NMOS VGS by more than 50 mV. Lookups just past each end of every axis fail, and missing, truncated and garbled files are refused, as are tables with gds or cgg at 0 or gds below 0 at one point. A table whose gds at that point is the least positive float32 loads.

tests/test_table_physics.py compares the tables with direct simulations of one device at tt and 27 °C. The figures below come from `pytest -s tests/test_table_physics.py --junitxml=FILE` on commit a3a6ad4, read from the properties that each test records, with tables equal file for file to those of the .ci/run of a3a6ad4.

| Check | Device | Table | Simulation | Error | Limit |
|---|---|---|---|---|---|
| fT at L 0.5 µm, gm/ID 15 | NMOS | 2.040 GHz | 2.042 GHz | −0.07 % | 10 % |
| | PMOS | 616.9 MHz | 615.7 MHz | +0.19 % | 10 % |
| Cgd of four fingers against the table with fingers = 4 | NMOS | 1.906 fF | 1.906 fF | 0.00 % | 3 % |
| | PMOS | 1.650 fF | 1.650 fF | 0.00 % | 3 % |
| Cgg of four fingers | NMOS | 14.21 fF | 14.21 fF | 0.00 % | 3 % |
| | PMOS | 11.95 fF | 11.99 fF | −0.36 % | 3 % |
| VGS for 28 nA at an off-grid point | NMOS | 204.0 mV | 204.3 mV | −0.26 mV | 3 mV |
| | PMOS | 362.4 mV | 362.0 mV | +0.40 mV | 3 mV |
| gds at the same point | NMOS | 23.23 nS | 23.35 nS | −0.51 % | 10 % |
| | PMOS | 1.217 nS | 1.224 nS | −0.61 % | 10 % |
| gm against a ±1 mV difference of ID | NMOS | 767.4 nS | 768.4 nS | −0.13 % | 3 % |
| | PMOS | 689.9 nS | 690.3 nS | −0.06 % | 3 % |
| gmb against a ±5 mV difference in VSB | NMOS | 90.43 nS | 90.53 nS | −0.12 % | 5 % |
| | PMOS | 110.6 nS | 110.7 nS | −0.06 % | 5 % |
| vdsat against the knee of the output curve, VGS 0.9 V | NMOS | 520.5 mV | 458.4 mV | +13.6 % | 25 % |
| | PMOS | 441.6 mV | 401.5 mV | +10.0 % | 25 % |
| the same at VGS 0.15 V, weak inversion | NMOS | 108.0 mV | 440.2 mV | −75.5 % | 25 %, missed |
| | PMOS | 101.9 mV | 72.1 mV | +41.2 % | 25 %, missed |

fT from the simulation is f·|h21| at a tenth of the table's fT, on the 20 dB per decade slope. The unity crossing itself reads 7 to 8 % higher (2.196 GHz for the NMOS above), because near fT the drain transcapacitance adds to the drain current. The off-grid point lies between grid values on every axis (L 1.2 µm, finger 0.7 µm, VDS 0.5 V, VSB 0.25 V, 40 nA/µm), and there the current, gm, Cgg and vth agree within 2.6 % and 1 mV (the largest is Cgg of the NMOS, +2.5 %). The same file also compares gds, Cgg and Cgd with finite differences and AC gate currents at a grid point, all within 0.6 %.

The knee of the output curve is taken where the drain current reaches 95 % of the saturation line through 0.9 and 1.2 V, at L 2 µm. In strong inversion vdsat lands within 14 % of it (at VGS 0.6 V the errors are +6.2 % and +8.8 %). In weak inversion PSP puts vdsat at about 4 UT, but DIBL keeps the NMOS current bending up to about 0.44 V, and the PMOS knee sits nearer 3 UT. Those two cases are kept as expected failures. A headroom check for a weakly inverted NMOS must therefore look at gds at its VDS and not at vdsat alone. vth is compared only with PSP's own operating-point output at the off-grid point, so that check covers the interpolation and not the meaning.

## Build time

In the .ci/run of a3a6ad4 on eight cores, `make tables` printed `tables: 132 ngspice runs for 22 tables in 44.4 s of wall time on 8 workers`, and the whole CI run took 1282 s. On a fresh clone of commit 4979648 the same command pinned to two cores with `--jobs 2` printed 210.3 s. CI prints the line on every run.
