input stage devices, threshold and ft against channel length
.include corner.spice

.param len=0.13
.param wid=10u

* nmos at 10 ua/um, pmos at 5 ua/um, |vds| 0.4 v, body on source
vsup vdd 0 {vdd}
xn dn gn 0 0 sg13_lv_nmos w={wid} l={len*1e-6}
vdn dn 0 0.4
vgn gn 0 0.6 ac 1
xp dp gp vdd vdd sg13_lv_pmos w={wid} l={len*1e-6}
vdp dp 0 {vdd-0.4}
vgp gp 0 {vdd-0.6} ac 1

.control
set num_threads=1
echo "length_um  nmos_vgs  nmos_vth  nmos_gm_id  nmos_ft_ghz  pmos_vgs  pmos_vth  pmos_gm_id  pmos_ft_ghz"
foreach len 0.13 0.18 0.25 0.35 0.5 0.75 1.0
  alterparam len = $len
  reset

  * gate voltage that gives the current density
  dc vgn 0.1 1.2 2m
  meas dc vgsn when i(vdn)=-100u
  set vgsn = $&vgsn
  dc vgp 1.1 -0.1 -2m
  meas dc vgatep when i(vdp)=50u
  let vgsp = vdd - vgatep
  set vgsp = $&vgsp
  alter vgn dc = $vgsn
  alter vgp dc = $&vgatep

  op
  let vthn = @n.xn.nsg13_lv_nmos[vth]
  let vthp = @n.xp.nsg13_lv_pmos[vth]
  let gmidn = @n.xn.nsg13_lv_nmos[gm]/@n.xn.nsg13_lv_nmos[ids]
  let gmidp = @n.xp.nsg13_lv_pmos[gm]/abs(@n.xp.nsg13_lv_pmos[ids])
  set vthn = $&vthn
  set vthp = $&vthp
  set gmidn = $&gmidn
  set gmidp = $&gmidp

  * unity current gain with the drain shorted
  ac dec 20 100meg 1t
  let betan = mag(i(vdn)/i(vgn))
  let betap = mag(i(vdp)/i(vgp))
  meas ac ftn when betan=1
  meas ac ftp when betap=1
  let ftn = ftn/1e9
  let ftp = ftp/1e9
  echo "$len $vgsn $vthn $gmidn $&ftn $vgsp $vthp $gmidp $&ftp"
end
.endc
.end
