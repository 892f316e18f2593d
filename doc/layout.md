# dtm_core layout

The core is drawn by a Magic script, `layout/dtm_core.tcl`, from the kit's device generators.
`make layout` writes build/layout/dtm_core.gds in about a second, and `signoff run
signoff/dtm_core.toml` judges DRC (KLayout and Magic), LVS and the row core_thd on the
extracted netlist. For a quick look at the parasitics, `signoff extract signoff/dtm_core.toml`
writes build/extracted/dtm_core.spice.

![dtm_core layout](dtm_core_layout.png)

*dtm_core as drawn, 153.6 × 149.3 µm: metals, MIM and diffusion of build/layout/dtm_core.gds,
rendered by `layout/dtm_core_png.py` through `make layout-png` (2026-12-25).*

## Floor plan

The 32 capacitor units of 11 × 11 µm form eight columns of four, one gate a column, in the
order GA1 GA2 GB1 GB2 GB2 GB1 GA2 GA1. Each column holds two units of the gate's V1 input and
two of its V2 input, V1 in the outer rows and V2 in the inner rows, so every gate and every
input has its centroid at the centre of the array. A ring of 28 dummy units surrounds the
array. Their plates are shorted and tied to VSS, so LVS drops them.

The top plate (metal4) is the floating gate. The top plates of a column are joined on metal4
from north to south, and the wire crosses the bottom row of dummies on metal5. The bottom
plates are reached through via2 in the plate's margin beside the MIM dielectric, onto metal2
buses that run under the rows and meet the input pins at the left edge. Via2 must not lie
under the MIM dielectric, and metal4 must not reach a top plate from the east, where the
bottom plate comes up to metal4.

Below the array, the two columns of each gate are joined by a metal3 track that spans the
full width of the array, so the four gates carry the same length of wire. Every track has a
VSS shield on both sides. Without the shields, neighbouring tracks coupled about 10 fF from
gate to gate, and the two end tracks saw less than the inner two. The four CB capacitors
(7.6 × 7.6 µm) and the four reset switches (nfet_01v8_lvt, 0.42/0.5 µm) sit in the gaps
between the centre columns, with the switches' floating-side metal run to the top of the
tracks for every gate.

The squarer halves sit in one row under their columns (A1 A2 B1 B2 B2 B1 A2 A1), with a dummy
at each end whose terminals are all on VSS. Each column's metal4 wire drops straight onto its
squarer's gate. The sinks (X Y Y X) and the loads and mirrors (LX PAd PBo PBd PAo LY, in one
n-well) share four metal3 drain buses with the squarers. A p+ guard ring on metal1 surrounds
the core, and tap strips run beside every row of devices.

## Ports

Every port is a label on metal painted in the top cell.

| Port | Layer | Where |
|---|---|---|
| V1P V1N V2P V2N | metal3 | vertical lines at the left edge of the array |
| VG | metal2 | CB bottom-plate bus, right end |
| RSTG | metal2 | reset-switch gate bus, right end |
| OUTX OUTY | metal3 | drain buses, right end |
| NB | metal1 | sink gate bar |
| VDD | metal1 | n-well tap riser |
| VSS | metal1 | stub on the guard ring, left side |

## Extracted figures

Capacitance only is extracted. Magic adds about 11.4 fF between the plates of every 11 × 11 µm
unit and 5.7 fF for every CB, so about 97 fF of each gate's total is that device term and not
wire. The totals below come from the netlist of `signoff extract signoff/dtm_core.toml`
(2026-12-25, extracted, with the lvt reset switches). The switches' redraw moved each gate's
total by −0.07 fF.

| Net | Total (fF) | Wire to VSS (fF) | To the other three gates (fF) |
|---|---|---|---|
| GA1 | 148.11 | 43.01 | 3.38 |
| GA2 | 148.35 | 40.44 | 3.99 |
| GB1 | 148.55 | 39.63 | 4.28 |
| GB2 | 148.65 | 40.41 | 3.97 |
| OUTX | 40.84 | 12.68 | |
| OUTY | 40.16 | 10.93 | |

The four gate totals lie within 0.54 fF of each other. The core occupies 22 944 µm².

| Corner | core_thd (%) | Fundamental of OUTX − OUTY (mV) |
|---|---|---|
| tt_1v80_27c | 0.0548 | 22.43 |
| ss_1v62_0c | 0.0594 | 22.43 |
| ff_1v98_85c | 0.0198 | 22.58 |

The THD row is measured on the extracted core, with dtm_bias, dtm_dac, dtm_ota and dtm_rnet
from their schematics, by `signoff run signoff/dtm_core.toml` (2026-12-25). The limit is 1.5 %.
The same run on the core drawn with the former nfet_01v8 0.42/0.15 switches gave 0.0549, 0.0590
and 0.0200 %, so the switches do not move the row.
