Three resistors in parallel at one node, named like the OTA1 bench's noise sources
* The split tests run it with ngspice -b to write noise.raw: r1 stands for a switch of the phase-2
* network, rrefp for a reference resistor, r2 for OTA1 itself.
.subckt network out
r1 out 0 1k
.ends
.subckt amplifier out
r2 out 0 3k
.ends
.subckt loop out
xnet out network
xota out amplifier
.ends

xph2 out loop
rrefp out 0 4k
c1 out 0 1p
iin 0 out dc 0 ac 1

.control
op
noise v(out) iin dec 10 1k 1g 1
setplot noise1
write noise.raw
.endc
.end
