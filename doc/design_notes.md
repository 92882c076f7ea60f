# Design notes

Failures met while designing, each with its cause and the fix. Figures name the bench and corner that
gave them; all are schematic runs unless a note says otherwise.

## Clock generator

- The first cut of p1e led p1 by 1.15 ns at tt and 1.7 ns at ss_cold, against 0.3 ns, and p1 was high
  for only 8.5 ns. The delay inverters had 1 um channels. They now have 0.3 um, which gives 0.39 ns at tt
  and 0.59 ns at ss_cold (bench `ck` of the development configuration).
- The stretch RC first ended p2 at 15.9 ns after p1 fell. The resistor was shortened from 30 um to 20 um,
  which puts the end of p2 at 15.4 ns (tt), 17.0 ns (ss_cold) and 14.8 ns (ff_hot).
