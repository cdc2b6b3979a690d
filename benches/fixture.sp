* Bench fixture: supply, reference, 50 ohm source per side and the CDR load.
* The differential open-circuit source voltage is v(drive), set by each deck.

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
iref VDD IREF 100u

* SOURCE
vcm cm 0 {vicm}
esp sp cm drive 0 0.5
esn sn cm drive 0 -0.5
rsp sp INP 50
rsn sn INN 50

* CDR INPUT
cop OUTP 0 50f
con OUTN 0 50f

xdut VDD 0 INP INN OUTP OUTN IREF CAL_SHORT CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 LATCH_CLK COMP LOS dasla

* LATCH START
* The SR pair of the latch has a metastable DC solution. The .nodeset steers the
* first Newton pass of an operating point to comp = 0, but in this chain Newton
* never converges, and the gmin stepping that follows ended at the metastable
* point at tt (q and qb near 0.85 V, doc/failures.md). Decks that need the
* state held, such as the DC searches of dc_offset and cal, add
* .ic v(xdut.xlatch.q)=0 v(xdut.xlatch.qb)={vdd}, which the operating point of
* a transient keeps through every iteration.
.nodeset v(xdut.xlatch.q)=0 v(xdut.xlatch.qb)={vdd}
