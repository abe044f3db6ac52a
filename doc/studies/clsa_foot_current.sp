saturation current of the variant's foot device N5 at ss 125 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 125

* N5 of the hand-sized variant, four fingers of 2.0/0.15 um, with its gate and drain at VDD
vd d 0 1.2
vg g 0 1.2
xn5a d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 mult=1
xn5b d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 mult=1
xn5c d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 mult=1
xn5d d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 mult=1

.control
op
print -i(vd)
.endc
.end
