* lna -- the receive front end's top level: the core, the TR switch and the three coils.
* Ports: ant outp outn tune2 tune1 tune0 tx lowgain iref vdd vss (lowgain: low = the
* specification's mode, high = low gain; `lg` is the RF net between the switch and Lg). The coils are lumped models outside
* the core (the specification: Lg and Ls Q = 30, Ld Q = 10 at 2.44 GHz, spice/coil.spice).
* Series resistance of the input loop that no netlist carries (design review B3, plan review P5):
* the kit's MOS models have no gate resistance and the cells' extraction is capacitance only, so
* M1's gate poly and the drawn g and s metal stand here, in series between the g net and the
* core's g pin and between its s pin and Ls, each from its drawn geometry; so do the metal between
* the two drawn cells (layout/lna_pair.py, which prints each piece) and the TR switch's own shunt
* path, in series with its drains.
.subckt lna ant outp outn tune2 tune1 tune0 tx lowgain iref vdd vss
xsw ant_t lg_t g_t tx vdd vss lna_trsw
* the ant lead (met3, 6 x 10 um: 0.047 ohm/sq x 1.67 sq; C 60 um2 x 12.37 aF/um2 + 20 um x
* 40.99 aF/um) from the pad's landing to lna_trsw's ant pin
Rantl ant ant_t 0.078
Cantl ant_t vss 1.56f
* the lg lead (met5, 10 x 10 um: 0.029 ohm/sq x 1 sq; C 100 um2 x 6.32 aF/um2 + 20 um x 38.85
* aF/um) from Lg's landing to lna_trsw's lg pin
Rlgl lg lg_t 0.029
Clgl lg_t vss 1.41f
xlg lg g coil l=11.3n q=30
* the shunt path. Lg lands on the core's g pin; the g strap (met5, 2 x 2 um, the pins' width:
* 0.029 ohm/sq x 1 sq; C 4 um2 x 6.32 aF/um2 + 4 um x 38.85 aF/um) runs from there to lna_trsw's
* g pin, and in series with it lna_trsw's own metal from its g pin to the switch's strips and
* from them to its vss pin, 0.247 ohm (kit typical sheets and cuts; layout/lna_trsw.py prints
* each part): 0.276 ohm in all, in the shunt path only (M1's gate and Lg stay on this side).
* The switch's strip contacts (licon and mcon, about 2.7 ohm by Magic's contact values) are left
* out, as for every device of the IP (the extraction is capacitance only).
Rgsw g g_t 0.276
Cgstrap g vss 0.18f
* M1's gate poly: 40 fingers of 5 um at L = 0.15 um, each contacted at both ends (layout/lna_cascode.py);
* poly 48.2 ohm/sq (kit), a distributed line fed from both ends gives R/12:
* 48.2 x (5 / 0.15) / 12 / 40 fingers = 3.35 ohm (0.07 of F-1 over a 50 ohm source)
Rgpoly g gm1a 3.35
* M1's gate metal (layout/lna_cascode.py, printed by make gds; met1 and met2 in parallel, 0.0625
* ohm/sq): two gate bars of 0.6 x 19.86 um, each feeding one end of all 40 fingers from its own
* end (33.1 sq, 2.07 ohm, a third of it for a load spread along the bar: 0.69 ohm; the two bars
* in parallel: 0.35 ohm) and the column of 2.0 x 6.99 um that joins them to the g port (0.22 ohm)
Rgline gm1a gm1 0.57
xcore gm1 s1 tank outp outn tune2 tune1 tune0 tx lowgain iref vdd vss lna_core
* M1's source strap to the s port: met4, 19.46 um wide and 4.3 um long (0.22 sq x 0.047 ohm/sq);
* its inductance, for a strap shorter than it is wide, is about 1 pH (0.2% of Ls)
Rsline s1 s2 0.01
Lsline s2 s 1p
xls s vss coil l=0.6n q=30
xld tank vdd coil l=3.7n q=10
.ends lna
