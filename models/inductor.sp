* Lumped inductor with the series loss that sets its Q at 1.6 GHz

.subckt inductor A B l=1n q=10
L1 A mid {l}
* loss at the band centre
R1 mid B {2*3.14159265*1.6e9*l/q}
.ends inductor
