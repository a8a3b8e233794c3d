* DAC OF KNOWN WEIGHTS, bit k sinking {weightk} from outb when its pin is high and from outa when low
.subckt cocgain_trimdac trim4 trim3 trim2 trim1 trim0 en outa outb vcm pbias vdd vss
BA outa vss i={weight0}*(1-u(v(trim0)-0.9))+{weight1}*(1-u(v(trim1)-0.9))+{weight2}*(1-u(v(trim2)-0.9))+{weight3}*(1-u(v(trim3)-0.9))+{weight4}*(1-u(v(trim4)-0.9))
BB outb vss i={weight0}*u(v(trim0)-0.9)+{weight1}*u(v(trim1)-0.9)+{weight2}*u(v(trim2)-0.9)+{weight3}*u(v(trim3)-0.9)+{weight4}*u(v(trim4)-0.9)
RPB pbias vss 100k
.ends cocgain_trimdac

* The bench's bias device, which the stub DAC does not use
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
RDS d s 100k
.ends sky130_fd_pr__pfet_01v8
