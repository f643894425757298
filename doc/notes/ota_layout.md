# Layout of the first integrator core

The first integrator's core (cell integrator1) is drawn in Magic by Tcl scripts. The OTA (cell ota), its switched-capacitor common-mode feedback (cell cmfb) and the unit capacitor array of Cs1 and Ci1 (cell int1_caps) are each drawn by a script of their own, and layout/integrator1.tcl places these three as subcells, draws the sixteen switches of the first integrator's netlist beside the OTA and wires the whole. Each script places its transistors finger by finger and wires them itself. The kit's KLayout deck finds no DRC error in any of the four cells, and each matches its netlist after Magic extraction (parasitics "c"). The OTA is drawn with the cascodes M10 and M11 at 192/0.8 um (24 fingers), and its two wire-load capacitors have left the schematic (section 9.1).

The cells occupy the areas below, as the sign-off reads them.

| Cell        | Size (um)       | Area (um2) |
|-------------|-----------------|------------|
| ota         | 44.3 x 86.0     | 3809       |
| cmfb        | 37.0 x 45.7     | 1692       |
| int1_caps   | 184.4 x 59.6    | 11005      |
| integrator1 | 184.4 x 218.1   | 40233      |

A plot of the integrator core is in doc/integrator1_layout.png and one of the OTA in doc/ota_layout.png.

## 1 Drawing

The scripts are run from the project root by `make layout` (also part of `make all`), which calls layout/run.sh and writes build/layout/CELL.mag, CELL.gds and CELL.log:

    sh layout/run.sh                 # ota, cmfb, int1_caps and integrator1
    sh layout/run.sh ota             # one cell

integrator1 reads its subcells' .mag files from build/layout, so they must be drawn first, which run.sh does in its default order.

Shared procedures are in layout/draw.tcl. A transistor row is a list of fingers, each given as its left diffusion net, gate net and right diffusion net. Neighbouring fingers share a contact column where their nets agree, and the diffusion is broken (0.30 um) where they do not. All fingers of a row have the same W and L, and the finger pitch is L + 0.42 um. Each contact column carries a Metal1 strip over its full width. Sources and drains are strapped by one Metal2 track per net, laid over the diffusion for wide fingers and below the row for narrow ones. Each finger has a poly contact on a bar above the diffusion, and each run of fingers with one gate net has a Metal1 bar there, tied by a stub to a Metal2 gate track above the row.

Every net that leaves a row is carried on vertical Metal3 straps placed in mirror pairs about the cell's centre line. A Metal2 track reaches the straps of its net on its own side of the centre line, or the nearest strap where that side has none. Ports are labelled on their Metal3 straps with the schematic's names. The OTA's vcn port passes through the cell unused, so it has an isolated labelled Metal3 pin.

The plots were written by

    klayout -b -r layout/plot.py -rd gds=build/layout/ota.gds -rd png=doc/ota_layout.png -rd size=800
    klayout -b -r layout/plot.py -rd gds=build/layout/integrator1.gds -rd png=doc/integrator1_layout.png -rd size=700

## 2 OTA floorplan

The OTA is built from seven lines of transistors in three regions, listed below from the bottom. Each line is centred on the cell's axis.

| Region              | Line | Devices                         | Finger W/L (um) | Pattern                                          |
|---------------------|------|---------------------------------|-----------------|--------------------------------------------------|
| substrate, vss ring | 1    | M4, M5, M6, M7                  | 8 / 1           | drain columns alternate foldn and foldp          |
| substrate, vss ring | 2    | M14, M8, M9, M15                | 8 / 1, 6 / 0.3  | M8 and M9 ABBA, M14 and M15 at the ends          |
| nwell on vdda       | 3, 4 | M10, M11                        | 8 / 0.8         | BAB over ABA, 6-12-6 fingers                     |
| nwell on vdda       | 5    | M16, M17                        | 4 / 1           | one finger each                                  |
| nwell on vdda       | 6    | M12, M13, M1                    | 8 / 1           | interleaved by drain column                      |
| nwell on tail       | 7    | M2, M3                          | 8 / 0.3         | ABBA by pairs, three times                       |

The input pair shares its source column (tail) throughout, and every drain column takes two fingers. M2 and M3 are in the order ABBA ABBA ABBA by pairs, so both centroids lie exactly on the row's centre. The pair sits in an nwell of its own, tied to tail as the schematic's bodies are.

The cascodes M10 and M11 have different sources (srcn, srcp), so their groups are separated by diffusion breaks. With A for M10 and B for M11, the lower row is ABA and the upper BAB, with 6, 12 and 6 fingers, which puts both centroids at the centre of the pair of rows.

In line 6 every drain column lies between two vdda columns and takes two fingers, and the two row ends take one finger each. Seven fingers a side therefore cannot share one centroid. The drain order srcn srcp tail srcn tail tail srcp srcn tail tail srcp tail srcn srcp leaves M12 and M13 0.36 finger pitch (0.51 um) on either side of the centre, with M1 spread among them.

In line 1 the drain columns alternate foldn and foldp, so the two fold currents have centroids 0.04 finger pitch on either side of the centre. M4 and M5 (cmfb) take four fingers each, chosen so that their centroids fall exactly on the centre, and M6 and M7 take the rest. A substrate tap strip runs across the ring between lines 1 and 2.

M8 and M9 are drawn as two mirrored rows side by side, so the line reads ABBA. M14 and M15 flank them outside the boost straps.

Every row ends in one dummy finger at each side. Its gate, source and drain are tied to the net of the row's end column, so the extraction drops it as a shorted device. The ends were chosen so that the two nets of each differential pair carry the same dummies (srcn and srcp, foldn and foldp, boostn and boostp), apart from the input pair and the cascode rows, whose dummies sit on tail, srcn (lower row) and srcp (upper row).

The straps lie at the distances from the axis below. The centre strap carries tail.

| Nets             | Centre (um) | Nets             | Centre (um) |
|------------------|-------------|------------------|-------------|
| inp, inn         | 1.4         | boostn, boostp   | 8.6         |
| foldn, foldp     | 2.8         | vdda (both)      | 10.0        |
| vbp (both)       | 4.2         | vcp (both)       | 11.4        |
| srcn, srcp       | 5.6         | vbn (both)       | 12.8        |
| outn, outp       | 7.0         | cmfb (both)      | 14.2        |
|                  |             | vss (both)       | 15.6        |

## 3 CMFB floorplan

The eight transmission gates are drawn as one NMOS row (0.5/0.3 um) in a substrate ring and one PMOS row (1/0.3 um) in a vdda nwell. In each row the p side is vcm-topp-outp on p1 then p2 and vbn-botp-cmfb on p1 then p2, and the n side mirrors it, so both sides share the cmfb column in the middle. The source and drain tracks lie below each row because the fingers are too narrow to carry them.

The four MIM capacitors are placed above the switches as C3, C1, C2, C4. C1 and C2 share one Metal5 bottom plate on cmfb, which is brought down at the centre line. Each top plate is brought out in TopMetal1 and taken down to Metal3 through a via stack 1.2 um below its bottom plate.

## 4 Capacitor array

The unit is an 18.2 um MIM square, about 0.50 pF at the kit's 1.5 fF/um2. Cs1 takes two units and Ci1 four units a side, and the first integrator's netlist lists them unit by unit (XCSP1, XCSP2, XCIP1 to XCIP4 and their n-side mates), so that the ratio rests on equal units and LVS compares the array instance by instance. The sixteen units form two equal rows of eight, shown below (A Cs1 p, B Cs1 n, C Ci1 p, D Ci1 n, X dummy).

| Row    | Units           |
|--------|-----------------|
| top    | X C A C D B D X |
| bottom | X C A C D B D X |

The p side takes the left half and the n side is its mirror image. Within each half Cs1 lies between two Ci1 units, so the two capacitors of a side share their centroid in both directions, and every unit has a neighbour on each side. The four dummies have both plates on vss. Each unit's top plate lands 4 um from its centre toward the array's edge and its bottom plate 4 um toward the axis.

Each row of units has a channel of five Metal4 tracks below it, which run to Metal3 straps at the array's edges. A track carries a p net in the left half and its mate in the right half. From the units down, the tracks are topp, sumn, vss, outp and botp, and the straps at each edge are in the same order. The order keeps the two plates of Cs1 (topp, botp) and of Ci1 (sumn, outp) on tracks apart, because coupling across a capacitor's plates adds to it (section 9.6). A substrate ring tied to vss surrounds the array.

## 5 Integrator core floorplan

The core is built bottom to top as listed below. Every part is symmetric about the cell's vertical axis, with the p side on the left.

| Part              | Contents                                                                 |
|-------------------|--------------------------------------------------------------------------|
| cmfb              | subcell at the bottom                                                    |
| lower channel     | seven Metal4 buses: outp and outn, vdda, cmfb, vbn, vss, p2, p1          |
| ota               | subcell turned over, so its outputs face the CMFB                        |
| switches          | one NMOS block and one PMOS block on each side of the OTA                |
| upper channel     | twelve Metal4 tracks to the OTA, the switches and the array              |
| int1_caps         | subcell at the top                                                       |

Each switch block sits in a ring of its own (substrate ring on vss for NMOS, ntap ring on vdda in an nwell for PMOS). Its seventeen Metal3 straps run from 27.0 um to 46.2 um off the axis at a 1.2 um pitch. The rows of the p side are given below, and the n side mirrors them with every differential net exchanged for its mate.

| Block | Row | Devices   | Finger W/L (um) | Fingers | Pattern                                      |
|-------|-----|-----------|-----------------|---------|----------------------------------------------|
| NMOS  | 1   | M5        | 5 / 0.3         | 8       | vdacp and p2d alternating about botp         |
| NMOS  | 2   | M1        | 4 / 0.3         | 3       | inp and botp alternating                     |
| NMOS  | 3   | M11, M9   | 4 / 0.13        | 2 + 2   | sumn p2 topp, topp p1 vcmi, mirrored         |
| NMOS  | 4   | M13       | 2 / 0.3         | 1       | outp to sumn on int_reset                    |
| PMOS  | 5   | M6        | 5 / 0.3         | 16      | vdacp and p2db alternating about botp        |
| PMOS  | 6   | M2, M14   | 4 / 0.3         | 6 + 1   | inp and botp alternating, then the reset     |

The upper channel starts with topp, sumn, vss, outp and botp, in the array's order. Where the buses of a differential pair share a track, the p leg lies left of the axis and the n leg right of it. The clock, reset and vcmi buses join the straps of both sides. Ports are labelled on the switch straps, and the nets that only the OTA or the CMFB uses (vcm, p1b, p2b, vbp, vcp, vcn, vbn) on Metal3 patches over the subcells' pins.

## 6 Checks

The drawn checks were run on the layouts written by `sh layout/run.sh` on commit 21561c6 with the changes described here. ota, cmfb and integrator1 are listed in signoff/integrator1.toml, and the table's lines for them come from

    signoff run signoff/integrator1.toml -j 1 -v

The capacitor array was checked alone by `signoff run CONFIG --only drawn -v` with a scratch configuration of kind analog that lists only int1_caps (layout build/layout/int1_caps.mag), against layout/int1_caps.spice, a netlist of its twelve units written for that check. The Magic column is `drc check` in style drc(full), run in Magic on the same .mag files.

| Cell        | KLayout DRC | Magic DRC              | LVS                        | Wiring C (fF) |
|-------------|-------------|------------------------|----------------------------|---------------|
| ota         | clean       | clean                  | 17 devices, 11 ports match | 378.0         |
| cmfb        | clean       | 4 MIM.e flags (9.4)    | 20 devices, 11 ports match | 83.6          |
| int1_caps   | clean       | 16 MIM.e flags (9.4)   | 12 devices, 9 ports match  | 266.1         |
| integrator1 | clean       | 20 MIM.e flags (9.4)   | 65 devices, 24 ports match | 1214.6        |

The 20 flags of integrator1 are those of its cmfb and int1_caps subcells.

The planted fault int1_ci_unit_misjoined (tests/faults/int1_ci_unit_misjoined.patch) gives the outer Ci1 p unit of the top row the plates of Cs1 p. The same run reports it caught:

    pass int1_ci_unit_misjoined: caught by lvs:integrator1: XCSP1 is cap_cmim area=662.48 in the schematic and area=993.72 in the layout; XCIP1 is cap_cmim area=1325 in the schematic and area=993.72 in the layout

## 7 Extracted capacitance

The extracted capacitance of the integrator core's main nets is given below, from `python3 layout/node_caps.py build/signoff/integrator1/netlists/integrator1.spice`. Each figure is the sum of the net's capacitance to ground and its coupling to every other net, outside the MIM devices. The schematic held 5 fF on each summing node, 10 fF on each bottom plate and 5 fF on each OTA output in their place.

| Net pair       | p side (fF) | n side (fF) |
|----------------|-------------|-------------|
| outp, outn     | 147.4       | 143.2       |
| sumn, sump     | 98.6        | 95.5        |
| botp, botn     | 77.7        | 77.7        |
| topp, topn     | 53.8        | 53.8        |
| vdacp, vdacn   | 20.4        | 20.4        |
| inp, inn       | 12.5        | 12.5        |

Within the OTA (x1 nets) the fold nodes read 47.3 fF (foldp) and 47.7 fF (foldn), the cascode sources 50.5 fF (srcp) and 47.9 fF (srcn), and tail 52.5 fF. The capacitor array alone is an exact mirror image (equal figures on both sides in its own extraction), and the p and n sides of every pair in the core differ by at most 5 %. The rest comes from the vertical order of the tracks in a transistor row and in the upper channel, which cannot be mirrored.

The couplings that add to the capacitors are 8.4 fF between the plates of Cs1 on each side, against 13.8 fF (p) and 15.3 fF (n) between the plates of Ci1. They raise Cs1 by 0.8 % and Ci1 by 0.7 % to 0.8 %, which leaves a1 within 0.2 % by hand. The coupling between a bottom plate of Cs1 and its summing node (1.5 fF) injects equal and opposite charge at the two phase changes of a clock, so it adds nothing to a1.

## 8 Simulation on the extracted cells

### 8.1 OTA open loop

With layout keys for ota and cmfb, signoff/modulator.toml accepts them in its kind (models), and every bench of that configuration then simulates the Magic extraction of both cells after a netgen match, with the bias cell as schematic. The run folder's cells.spice holds "ota, extracted by Magic" and "cmfb, extracted by Magic". The configuration's DRC and LVS checks are not run in that kind, so the drawn checks of these cells stand in signoff/integrator1.toml. The whole-circuit records cost too much on the extracted cells for CI (Whole-circuit records cost more than 10 s a clock, section on gear at trtol 7), so the keys are not in signoff/modulator.toml, and the OTA rows of the specification stand on the extracted OTA as rows of signoff/integrator1.toml.

The open-loop response of the OTA into 1 pF is given below. The extracted figures come from `signoff sim signoff/modulator.toml ota_ac --corner C -j 1` with the layout keys in that configuration, and the schematic ones from the same command with `--schematic`. An extracted run took 47 s to 51 s of CPU and a schematic one 13 s to 22 s.

| Corner  | Netlist   | Gain (dB) | UGF (MHz) | PM (deg) | Gain at 1.14 V, 85 C (dB) |
|---------|-----------|-----------|-----------|----------|---------------------------|
| tt      | schematic | 67.3      | 242.2     | 79.4     | 49.6                      |
| tt      | extracted | 67.3      | 239.9     | 74.6     | 49.5                      |
| ss_cold | schematic | 69.9      | 201.8     | 80.8     | 54.8                      |
| ss_cold | extracted | 70.0      | 202.1     | 76.3     | 54.8                      |
| ff_hot  | schematic | 62.8      | 297.4     | 78.0     | 45.7                      |
| ff_hot  | extracted | 62.8      | 289.7     | 72.9     | 45.7                      |

The phase margin falls by about 5 degrees, mostly from the 47 fF on each fold node, and the gain, UGF and phase margin rows hold at every corner. The row ota_gain_hot_low (at least 55 dB at 1.14 V and 85 C) read 49.5 to 54.8 dB in these runs on the schematic and the extraction alike, so the layout does not move it. These runs used the bias cell before its M8 (3/1 um) and M10 (4/0.5 um) resizing, with which the row is met on the schematic (OTA gain over the integrators' output swing, section 5.1). The extracted figures with the resized bias cell are those of the CI run given in the README.

### 8.2 Charge transfer coefficient

The row a1 of signoff/integrator1.toml takes the first integrator's output step per clock over its DC input for both signs (benches/integrator1.sp) on the extracted core, with the second integrator as load and the bias cell and clock generator as schematics. The configuration takes those two netlists as plain includes, because they are the bench's fixture and not part of the drawn core. The figures below come from `signoff run signoff/integrator1.toml -j 1 -v` (extracted) and `signoff sim signoff/integrator1.toml integrator1 --corner C --schematic -j 1` (schematic). An extracted corner took about 5 min of CPU, a schematic one 1.5 min.

| Corner  | a1, extracted | a1, schematic |
|---------|---------------|---------------|
| tt      | 0.4979        | 0.4963        |
| ss_cold | 0.4915        | 0.4906        |
| ff_hot  | 0.5022        | 0.4987        |

The extraction reads 0.2 % to 0.7 % above the schematic, against 0.2 % that the couplings of section 7 give by hand. The rest is not isolated. The row (0.495 to 0.505) is missed at ss_cold, on the schematic as well (section 9.5). The run ended in SIGNOFF OPEN, because the row stands on the pending list for that reason. In that run the bias cell and the clock generator were listed as cells without a layout, so the row was also judged on the schematic. They are now plain includes, and `signoff sim signoff/integrator1.toml integrator1 --corner tt -j 1` then reads 0.4979 on the extracted netlists (4 min 26 s of CPU). The whole run took 14 min 44 s of CPU with `-j 1`.

### 8.3 Whole modulator

The whole modulator's dc_zero bench was run once on the extracted ota and cmfb by `signoff sim signoff/modulator.toml dc_zero --corner tt -j 1`. Both integrators there are built from their SPICE netlists (switches and unit capacitors as schematics) around the extracted OTA and CMFB, and the other blocks are schematics. The modulator converted at tt with the figures below, in 16 min 39 s of CPU. The noise estimate is the input-referred noise per sample that the bench takes from a .noise run of integrator 1 in its sampling phase and adds to the input.

| Figure              | Value     | Row                  |
|---------------------|-----------|----------------------|
| mean code           | 7.5       |                      |
| DC error            | -0.013 %FS | -0.5 to 0.5 %FS, met |
| noise estimate      | 167.9 uV  |                      |

The other corners and the other whole-circuit benches were not run on the extracted cells.

## 9 Problems met

### 9.1 LVS refuses the OTA schematic

The sign-off's LVS stopped on build/xschem/ota.spice with "the schematic holds ideal elements, which can't be drawn: XC1, XC2". These were the kit's cparasitic wire loads of 5 fF on outp and outn, which stood in for wiring on the schematic. C1 and C2 were removed from ota.sch once the layout existed, because the extraction now carries the wiring. The first integrator's own wire estimates (XCW1 to XCW4) left spice/integrator1.spice for the same reason.

### 9.2 NMOS too far from a substrate tap

Magic's full rule set reported LU.b (N-diffusion more than 20 um from a P-tap) in the middle of the 40 um sink row, whose only taps were the ring. A tap strip was added across the ring between the two NMOS lines.

### 9.3 Tracks shorted across side-by-side rows

When M14 and M15 were moved beside the M8 and M9 rows, each Metal2 track was still drawn out to every strap of its net. The vss track of M15 then ran to the left vss strap through the M8 rows and shorted vss to boostn and boostp (LVS) with an M2.b spacing error (KLayout). Tracks now reach only the straps on their own side of the centre line, or the nearest strap where that side has none.

### 9.4 MIM.e in Magic

Magic's MIM.e check flags TopMetal1 within 0.6 um of a MIM that it does not cover. The first CMFB drawing brought the small capacitors' top plates out 0.23 um from the MIM edge, and the wire was moved to the capacitor's centre line. Magic still flags every such wire where it crosses the 0.2 um MIM border beyond the top-plate contact, which no wire from the plate can avoid. The kit's KLayout deck, which the sign-off uses, finds no error there.

### 9.5 a1 low at ss_cold

a1 reads 0.4915 at ss_cold on the extracted core and 0.4906 on the schematic, against at least 0.495. With the clock period doubled (a scratch copy of the bench at tclk = 62.5 ns, `signoff sim build/scratch/integrator1_slow.toml integrator1 --corner ss_cold --schematic -j 1`) the schematic reads 0.4954. About half of the shortfall at ss_cold is therefore incomplete settling within the 15.6 ns half period, and the rest, also seen at tt (0.4963 on the schematic), is not isolated yet. The fix is open. Later the shortfall was traced to the bench, not the core: the edge kick on the input pins, the reset's common-mode residue in the window and the OTA's leak at the ramp's output level (a1 bench: the edge kick, the reset residue and the OTA's leak). The mended bench reads 0.4977 at ss_cold on the extracted core.

### 9.6 Coupling across the capacitors' plates

In the first drawing of the core the array's channels ran the buses in the order topp, sumn, botp, outp, vss, with each n net on a track of its own, and the unit leads were not mirrored in the right half. The extraction showed 12.9 fF between the plates of Cs1 (+1.3 %) and 20.8 fF between those of Ci1 (+1.0 %), and 19.7 fF between botp and sumn, which nets no charge over a clock. a1 read 0.4986, 0.4920 and 0.5033 at tt, ss_cold and ff_hot in `signoff run signoff/integrator1.toml -j 2 -v` on that layout. The tracks were reordered as section 4 gives, with each p net and its mate on one track, and the leads were mirrored, which makes the array a mirror image and cuts the couplings across the plates to 8.4 fF (Cs1) and 13.8 to 15.3 fF (Ci1). a1 then moved by -0.1 % to -0.2 % (section 8.2), as the couplings predict.

## 10 Not drawn yet

The following parts remain:

- The bias cell and the clock generator, which the a1 bench runs as schematics, and the second integrator, the quantizer and the top level.
- M16 and M17 take a line of their own in the vdda well, and the tail well spans the full cell width for a 20 um row. Both cost area, as do the capacitor array's channels.
- No fill or density check, no antenna check and no wire resistance (capacitance-only extraction).
