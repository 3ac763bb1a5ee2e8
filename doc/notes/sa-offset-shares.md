# Offset shares at the 2/0.15 tail

The SA's comment budget had been measured with 4/0.15 input fingers, a 3/0.35 latch and a 1/0.3
mux PMOS, and left the lvt PMOS pair and the tail out. Measured again at the present sizes
(input 4 x 3/0.15 a side, NMOS latch 4/0.35, lvt PMOS latch 1/0.35, tail 2/0.15, mux PMOS 1.5/0.3,
mux NMOS 0.42/1), on the schematic column in the offset deck with its bitlines at the sense
benches' load, tt, no mismatch: a source of +-5 mV in series with one side's gates, the deck's
bisection to 0.02 mV; share = trip shift / gate shift (nominal trip -0.010 mV).

`signoff sim signoff/habsense.toml offset --corner tt --schematic --samples 0 --out /tmp/offset/schem0`
then `python3 scripts/offset_shares.py /tmp/offset/schem0 --work /tmp/offset/shares_schem`:

| pair | devices | sigma(Vt) a device | share A | share B | sigma a side | offset sigma |
|---|---|---|---|---|---|---|
| input pair, four fingers a side | 4 x nfet_01v8 3/0.15 | 8.35 mV | -0.807 | +0.807 | 4.17 mV | 4.76 mV |
| input pair, one finger a side | 1 x nfet_01v8 3/0.15 | 8.35 mV | -0.201 | +0.203 | 8.35 mV | (check) |
| NMOS latch pair | 1 x nfet_01v8 4/0.35 | 3.55 mV | -0.816 | +0.816 | 3.55 mV | 4.10 mV |
| lvt PMOS latch pair | 1 x pfet_01v8_lvt 1/0.35 | 18.41 mV | -0.010 | +0.010 | 18.41 mV | 0.25 mV |
| tail | 1 x nfet_01v8 2/0.15 | 11.21 mV | +0.000 | - | 11.21 mV | 0.00 mV |
| output reset pair | 1 x pfet_01v8 0.42/0.15 | 23.33 mV | -0.010 | +0.010 | 23.33 mV | 0.32 mV |
| XN/XP reset pair | 1 x pfet_01v8 0.42/0.15 | 23.33 mV | -0.002 | +0.002 | 23.33 mV | 0.06 mV |
| mux PMOS, selected | 1 x pfet_01v8 1.5/0.3 | 8.73 mV | +0.150 | -0.150 | 8.73 mV | 1.86 mV |
| mux NMOS, selected | 1 x nfet_01v8 0.42/1 | 9.59 mV | -0.006 | +0.006 | 9.59 mV | 0.08 mV |
| mux PMOS, unselected | 1 x pfet_01v8 1.5/0.3 | 8.73 mV | +0.002 | -0.002 | 8.73 mV | 0.02 mV |
| precharge pull-up pair | 1 x pfet_01v8 2/0.15 | 10.69 mV | +0.000 | +0.000 | 10.69 mV | 0.00 mV |
| equaliser | 1 x pfet_01v8 0.42/0.15 | 23.33 mV | +0.000 | - | 23.33 mV | 0.00 mV |
| output latch input NMOS | 1 x nfet_01v8 0.42/0.15 | 55.45 mV | +0.002 | -0.002 | 55.45 mV | 0.15 mV |
| output latch input PMOS | 1 x pfet_01v8 0.84/0.15 | 16.50 mV | -0.018 | +0.018 | 16.50 mV | 0.41 mV |

Root sum 6.58 mV; the input pair and the NMOS latch pair hold 91 % of the variance. The latch
pair's share is 0.82, against 0.57 in the old budget at other sizes (not traced to one change): at
these sizes it acts as a second input pair.
sigma(Vt) is the kit's (libs.tech/combined/continuous): nfet_01v8 3.356 mV um / sqrt(W L) with
size factors, pfet_01v8 5.856 and pfet_01v8_lvt 10.89 mV um / sqrt(W L) without. A check of
100 diode-connected devices each (seed 1, /tmp/offset/vtcheck/vt.sp) gave 8.20, 3.83, 15.28
and 8.50 mV for the 3/0.15, 4/0.35, lvt 1/0.35 and 1.5/0.3 devices.

Against measured sigmas at tt (`signoff sim signoff/habsense.toml offset --corner tt --samples 50`
with `--out /tmp/offset/trim50`, and with `--schematic` and `--seed 2`, `--seed 3`):

| column | draw | sigma |
|---|---|---|
| extracted | seed 1 (the locked row's draw), 50 | 7.24 mV |
| schematic | seeds 1, 2, 3, 50 each | 4.74, 6.11, 7.63 mV |
| schematic | the three pooled, 150 | 6.32 mV |

The 4.74 mV draw is low by chance, not a wrong share: each sample's drawn thresholds, read back
with ngspice's `show all : delvto` (scratch scripts in /tmp/offset/vtcheck, not committed),
times the shares above give back its trip point with correlation 0.978 (predicted 4.70 mV for
that draw); its input and latch differences came out small and anti-correlated (-0.28). On the
extracted column the same shares predict the 50 trip points with correlation 0.990 and a slope of
1.035, so the extracted shares are about 3 % larger, about 6.8 mV for the population.

Not run: shares on the extracted column itself, shares at other corners, and the 150-sample row.

The SA was later resized (input fingers 2.5/0.25, NMOS latch pair 4/0.25, lvt PMOS pair 0.7/0.35,
tail 1/0.25; sa-offset-spend.md) and its shares measured again the same way: they stand in
hs_senseamp's comments (root sum 5.72 mV). The table above is the 2/0.15 tail's.
