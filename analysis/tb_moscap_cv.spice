* tb_moscap_cv: MOS loop-capacitor candidates, gate capacitance per um2 against gate bias, supply {vdd}
* n-type: gate at vg, source/drain/body at 0 (cap from Vctl to ground)
* p-type (regular and lvt): gate at vg, source/drain/nwell at vdd (cap from Vctl to the supply)
* a 1 MHz small-signal current gives C = Im(i)/(2 pi f)
.param area=25
vgn gn 0 dc 0 ac 1
xcn 0 gn 0 0 sky130_fd_pr__nfet_01v8 W=5 L=5 nf=1 m=1
vgl gl 0 dc 0 ac 1
xcl 0 gl 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=5 nf=1 m=1
vsup sup 0 {vdd}
vgp gp 0 dc 0 ac 1
xcp sup gp sup sup sky130_fd_pr__pfet_01v8 W=5 L=5 nf=1 m=1
vgq gq 0 dc 0 ac 1
xcq sup gq sup sup sky130_fd_pr__pfet_01v8_lvt W=5 L=5 nf=1 m=1
.control
  let area_um2 = 25
  let twopif = 2 * 3.14159265 * 1e6
  foreach vg 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4
    alter vgn dc = $vg
    alter vgl dc = $vg
    alter vgp dc = $vg
    alter vgq dc = $vg
    ac lin 1 1e6 1e6
    let cn = abs(imag(i(vgn))) / twopif / area_um2 * 1e15
    let cl = abs(imag(i(vgl))) / twopif / area_um2 * 1e15
    let cp = abs(imag(i(vgp))) / twopif / area_um2 * 1e15
    let cq = abs(imag(i(vgq))) / twopif / area_um2 * 1e15
    echo cn_vg$vg = $&cn
    echo cl_vg$vg = $&cl
    echo cp_vg$vg = $&cp
    echo cq_vg$vg = $&cq
    destroy all
  end
.endc
.end
