# Pump layout

![pump layout](pump_layout.png)

The pump is drawn by `layout/pump.py` with gdstk and written to `build/gds/pump.gds` by `make layout`. The picture is made from that GDS and the extracted netlist by `make layout-plot`.

## Floorplan

The flying capacitors sit in two rows of 70 x 70 um cap_mim_m3_1 at a pitch of 76 um. The upper row holds the odd nodes on PHA and the lower row the even nodes on PHB, offset by half a pitch, so that node k lies at x = 40 + 38 (k - 1) um. The output reservoir (32 x 32 um) takes the last place of the lower row at the position of node 14. In each row the met3 bottom plates are joined by equal 10 um straps, so both phases reach every one of their stages through the same plate and strap geometry. PHA carries seven plates and PHB six, as in the schematic.

Each top plate is reached through a met4 comb on via3 (five 1 um teeth and a spine along the edge that faces the device strip) and led out to a met3 pad 1.5 um beyond the capm edge. A 1 um met2 riser runs from every pad into the device strip between the rows. Diode k lies between the risers of nodes k - 1 and k. Its gate and drain rail (met1, above the channel) reaches the left riser and its source rail (met1, below the channel) the right one.

| Device | Drawn as |
|---|---|
| XD1 to XD14, nfet_03v3_nvt, L = 0.9 um | fingers of at most 13 um, on one diffusion with shared source and drain strips, gates joined by a poly bar. W = 4, 6, 9 um in one finger, 14 = 2 x 7, 20 = 2 x 10, 30 = 3 x 10, 45 = 4 x 11.25, 65 = 5 x 13, 90 = 8 x 11.25, 100 = 8 x 12.5 |
| XC1 to XC13, cap_mim_m3_1 | 70 x 70 um, top plate on the node, bottom plate (met3) on the phase |
| XCOUT, cap_mim_m3_1 | 32 x 32 um, top plate on VOUT, bottom plate tied to the low substrate tie |
| XS1 to XS6, nfet_01v8 | one finger, W = 10 um, L = 0.15 um, right of the riser of its node, outside the HVI region |

The native diodes and two substrate-tie rows lie inside one HVI region, each diode under its own NSDM, LVTN and LVID. The switches, the VIN and BYP tracks and a third tie row lie below it. The three tie rows are the only substrate ties and are all VSS, and no diffusion is more than 9 um from one.

## Ports

| Port | Layer | Place |
|---|---|---|
| VIN, BYP0, BYP1, BYP2 | met1 | left end of their tracks |
| VSS | met1 | left end of the low tie row |
| PHA, PHB | met3 | strap between the first two plates of each row |
| VOUT | met2 | foot of the node 14 riser |

## Budgets

| Item | Budget | Figure |
|---|---|---|
| Cell area | 0.15 mm2 or less | 557.0 x 192.4 um = 0.1072 mm2 |
| Wiring capacitance of a flying node | under 5 % of 10 pF (0.5 pF) | 112 to 124 fF (n12), 1.2 % |

The area is the bounding box of the GDS, as printed by `layout/pump.py` and as pump.area_um2 = 1.0717e5 in `signoff run signoff/pump.toml`. The wiring capacitance is the sum of every extracted capacitor on the node in `build/extracted/pump.spice`, written by `signoff extract signoff/pump.toml pump` (Magic, capacitance only, commit 9ddd670). Of it, 82 fF lies between the met4 comb and the node's own phase plate, in parallel with the flying capacitor, and 24 to 29 fF goes to VSS. The rest couples to the neighbouring nodes, VIN and the bypass tracks.

## Results

| Check | tt | ss_cold | ff_hot |
|---|---|---|---|
| pump_vout, at least 1.4 V (extracted pump) | 9.727 V | 8.978 V | 9.701 V |
| Drift over the last time constant, below 1 % | 0.42 % (159 us) | 0.58 % (168 us) | 0.27 % (146 us) |
| CPU time of pump_drive | 93 s | 73 s | 83 s |

The pump_drive figures and CPU times come from `signoff sim signoff/pump.toml pump_drive --corner CORNER` on the extracted pump of commit 7541c46, and the whole run `signoff run signoff/pump.toml` of commit 9ddd670 gave the same three figures and ended SIGNOFF PASS. In that run Magic and KLayout DRC report no error, netgen matches the layout to `spice/pump.spice`, the extraction holds 2528 fF of wiring capacitance over all nets (pump.wiring_fF, mostly the phase plates to the substrate), and the reversed-diode fault (`tests/faults/pump_diode_reversed.patch`) is caught by LVS.

Note that the bench has no clamp, so VOUT rises to about 9.7 V and the upper nodes far beyond the rating of the 1.8 V bypass switches and the 3.3 V native diodes. The simulation does not model breakdown. In the whole circuit the clamp holds VOUT below 1.95 V (the clamp rows).

With the pump's layout key in `signoff/rigstart.toml`, osc_start gives 86.7 mV at tt on the extracted pump (`signoff sim signoff/rigstart.toml osc_start --corner tt`), against 84.0 mV on the schematic with its wire-load estimates.
