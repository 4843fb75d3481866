# One nfet whose gate alone carries a 300 um metal1 line and an 80 um tall metal2 plate
drc off
load antenna_gate -silent

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

rect ndiff 0 0 1 0.5
rect ndiffc 0.05 0.1 0.22 0.27
rect ndiffc 0.78 0.1 0.95 0.27
rect poly 0.4 -0.5 0.6 1.5
rect poly 0.3 1.2 0.7 1.6
rect polycont 0.41 1.31 0.59 1.49
rect locali 0.3 1.2 0.7 1.6
rect mcon 0.41 1.31 0.59 1.49
rect metal1 0.2 1.2 300 1.7
rect metal2 0.2 1.2 300 80
rect via1 0.3 1.3 0.6 1.6

box 0 0 0 0
gds write antenna_gate
quit -noprompt
