* c1 as one capacitor of the kit's MIM core with the capacitance of c1's 41 active units at every
* corner, and none of their 55 mOhm series resistors; for the paired full-timing run of design
* review D1, never in the channel (the kit gives the MIM core its sides in micrometres, as plain
* numbers)
.subckt c1 TOP BOT
c1 TOP BOT cmim_core w=8 l=8 m=41 scale=1
.ends c1
