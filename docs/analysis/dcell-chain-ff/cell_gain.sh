# Diagnostic (docs/analysis/dcell-chain-ff.md): DC and AC differential gain of one dcell (driven by ideal
# inputs at the cell output common mode, loaded by one dcell + 3.2 fF) on the replica bias.
# usage: run in a folder holding .spiceinit, with ../net = build/net: cell_gain.sh corner temp vctl [cellnet]
cat > dc_$1.cir <<EOT
* one cell DC/AC gain
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice $1
.temp $2
.include ${4:-../net/dcell.spice}
.include ../net/dcell_bias.spice
.param vdd=1.4 vc=$3
vsup vdd 0 1.4
vbp vbp 0 {vc}
xb vbp vbn vdd 0 dcell_bias
* input common mode = mid of one cell output levels (measured first from a static cell)
xs vdd 0 vbn vbp shp shn vdd 0 dcell
ecm cm 0 vol='(v(shp)+v(shn))/2'
vd d 0 0 ac 1
eip ip 0 vol='v(cm)+v(d)/2'
ein in 0 vol='v(cm)-v(d)/2'
x1 ip in vbn vbp op on vdd 0 dcell
x2 op on vbn vbp o2p o2n vdd 0 dcell
cwp op 0 3.2f
cwn on 0 3.2f
cw2p o2p 0 3.2f
cw2n o2n 0 3.2f
.control
op
print v(shp) v(shn) v(vbn) v(cm)
dc vd -0.6 0.6 0.005
let vo = v(op)-v(on)
let g = deriv(vo)
meas dc g0 find g at=0
meas dc vomax max vo
meas dc gmax max g
wrdata dc_$1.txt vo g
ac dec 40 1e6 1e11
let av = mag(v(op)-v(on))
meas ac a781 find av at=781e6
meas ac a0 find av at=1e6
meas ac f1 when av=1
meas ac f3 when av=0.707*a0
.endc
.end
EOT
ngspice -b dc_$1.cir 2>&1 | grep -E "^(g0|vomax|gmax|a781|a0|f1|f3|v\(|Error)" 
