ctle training shift, lambda, common-mode move, leakage and headroom
.include corner.spice
.include ../cir/rx_ctle.sp
.include ../cir/rx_bias.sp
.include ../cir/rx_sa.sp

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* one rx_bias for each copy, their other outputs into the diodes of rx_instage and four rx_dac
vbias vddbias 0 {vdd}
xbias ibinstage ib ibdac vddbias vss rx_bias
xbiasref ibinstageref ibref ibdacref vddbias vss rx_bias
xinstageload ibinstage ibinstage vss vss sg13_lv_nmos w=5u l=0.25u
xinstageloadref ibinstageref ibinstageref vss vss sg13_lv_nmos w=5u l=0.25u
xdacload ibdac ibdac vss vss sg13_lv_nmos w=1u l=1u m=4
xdacloadref ibdacref ibdacref vss vss sg13_lv_nmos w=1u l=1u m=4

* input difference in units of 0.3 V through a 240 MHz pole that stands in for the channel's loss,
* so that a zero after zeros sits near -220 mV at the outputs, and near -440 mV with the largest
* setting on. dc: the value of vdata, tran: prbs7 at 1.6 Gb/s after eight settling bits, 50 ps
* edges from 20 to 80 %
vdata data 0 dc 0 pwl(
+ 0p 1 625p 1 708p -1 1250p -1 1333p 1 1875p 1 1958p -1 2500p -1 2583p 1 3125p 1 3208p -1 3750p -1
+ 3833p 1 4375p 1 4458p -1 8750p -1 8833p 1 9375p 1 9458p -1 12500p -1 12583p 1 13750p 1 13833p -1
+ 16250p -1 16333p 1 16875p 1 16958p -1 17500p -1 17583p 1 18125p 1 18208p -1 20000p -1 20083p 1
+ 22500p 1 22583p -1 23750p -1 23833p 1 24375p 1 24458p -1 26250p -1 26333p 1 26875p 1 26958p -1
+ 27500p -1 27583p 1 28750p 1 28833p -1 30000p -1 30083p 1 31875p 1 31958p -1 32500p -1 32583p 1
+ 33125p 1 33208p -1 33750p -1 33833p 1 34375p 1 34458p -1 35625p -1 35708p 1 38750p 1 38833p -1
+ 39375p -1 39458p 1 40000p 1 40083p -1 42500p -1 42583p 1 44375p 1 44458p -1 46250p -1 46333p 1
+ 46875p 1 46958p -1 48125p -1 48208p 1 48750p 1 48833p -1 50000p -1 50083p 1 51250p 1 51333p -1
+ 51875p -1 51958p 1 53125p 1 53208p -1 53750p -1 53833p 1 54375p 1 54458p -1 55000p -1 55083p 1
+ 56250p 1 56333p -1 56875p -1 56958p 1 59375p 1 59458p -1 60000p -1 60083p 1 61250p 1 61333p -1
+ 63125p -1 63208p 1 64375p 1 64458p -1 65000p -1 65083p 1 65625p 1 65708p -1 66875p -1 66958p 1
+ 67500p 1 67583p -1 68125p -1 68208p 1 70000p 1 70083p -1 70625p -1 70708p 1 72500p 1 72583p -1
+ 73750p -1 73833p 1 75000p 1 75083p -1 76250p -1 76333p 1 76875p 1 76958p -1 77500p -1 77583p 1
+ 78125p 1 78208p -1 78750p -1 78833p 1 79375p 1 79458p -1 80000p -1 80083p 1 84375p 1 )
escale scaled 0 data 0 0.3
rchannel scaled difference 1k
cchannel difference 0 0.66p
vcommon common 0 0.78
ep sp common difference 0 0.5
en sn common difference 0 -0.5

* sampling windows of the (1, 1) and (1, 0) bits
vwindow11 window11 0 pwl(
+ 0p 0 13636p 0 13637p 1 13737p 1 13738p 0 21136p 0 21137p 1 21237p 1 21238p 0 21761p 0 21762p 1
+ 21862p 1 21863p 0 22386p 0 22387p 1 22487p 1 22488p 0 28636p 0 28637p 1 28737p 1 28738p 0 31136p 0
+ 31137p 1 31237p 1 31238p 0 31761p 0 31762p 1 31862p 1 31863p 0 36761p 0 36762p 1 36862p 1 36863p 0
+ 37386p 0 37387p 1 37487p 1 37488p 0 38011p 0 38012p 1 38112p 1 38113p 0 38636p 0 38637p 1 38737p 1
+ 38738p 0 43636p 0 43637p 1 43737p 1 43738p 0 44261p 0 44262p 1 44362p 1 44363p 0 51136p 0 51137p 1
+ 51237p 1 51238p 0 53011p 0 53012p 1 53112p 1 53113p 0 56136p 0 56137p 1 56237p 1 56238p 0 58011p 0
+ 58012p 1 58112p 1 58113p 0 58636p 0 58637p 1 58737p 1 58738p 0 59261p 0 59262p 1 59362p 1 59363p 0
+ 61136p 0 61137p 1 61237p 1 61238p 0 64261p 0 64262p 1 64362p 1 64363p 0 69261p 0 69262p 1 69362p 1
+ 69363p 0 69886p 0 69887p 1 69987p 1 69988p 0 71761p 0 71762p 1 71862p 1 71863p 0 72386p 0 72387p 1
+ 72487p 1 72488p 0 74886p 0 74887p 1 74987p 1 74988p 0 81136p 0 81137p 1 81237p 1 81238p 0 81761p 0
+ 81762p 1 81862p 1 81863p 0 82386p 0 82387p 1 82487p 1 82488p 0 83011p 0 83012p 1 83112p 1 83113p 0
+ 83636p 0 83637p 1 83737p 1 83738p 0 84261p 0 84262p 1 84362p 1 84363p 0 )
rwindow11 window11 0 1k
vwindow10 window10 0 pwl(
+ 0p 0 9261p 0 9262p 1 9362p 1 9363p 0 13011p 0 13012p 1 13112p 1 13113p 0 16761p 0 16762p 1
+ 16862p 1 16863p 0 18011p 0 18012p 1 18112p 1 18113p 0 20511p 0 20512p 1 20612p 1 20613p 0 24261p 0
+ 24262p 1 24362p 1 24363p 0 26761p 0 26762p 1 26862p 1 26863p 0 28011p 0 28012p 1 28112p 1 28113p 0
+ 30511p 0 30512p 1 30612p 1 30613p 0 33011p 0 33012p 1 33112p 1 33113p 0 34261p 0 34262p 1 34362p 1
+ 34363p 0 36136p 0 36137p 1 36237p 1 36238p 0 39886p 0 39887p 1 39987p 1 39988p 0 43011p 0 43012p 1
+ 43112p 1 43113p 0 46761p 0 46762p 1 46862p 1 46863p 0 48636p 0 48637p 1 48737p 1 48738p 0 50511p 0
+ 50512p 1 50612p 1 50613p 0 52386p 0 52387p 1 52487p 1 52488p 0 54261p 0 54262p 1 54362p 1 54363p 0
+ 55511p 0 55512p 1 55612p 1 55613p 0 57386p 0 57387p 1 57487p 1 57488p 0 60511p 0 60512p 1 60612p 1
+ 60613p 0 63636p 0 63637p 1 63737p 1 63738p 0 65511p 0 65512p 1 65612p 1 65613p 0 67386p 0 67387p 1
+ 67487p 1 67488p 0 68636p 0 68637p 1 68737p 1 68738p 0 71136p 0 71137p 1 71237p 1 71238p 0 74261p 0
+ 74262p 1 74362p 1 74363p 0 76761p 0 76762p 1 76862p 1 76863p 0 78011p 0 78012p 1 78112p 1 78113p 0
+ 79261p 0 79262p 1 79362p 1 79363p 0 80511p 0 80512p 1 80612p 1 80613p 0 )
rwindow10 window10 0 1k

* each copy through 200 ohm a side, the reference copy with the shift held off
rsp sp inp 200
rsn sn inn 200
rspref sp inpref 200
rsnref sn innref 200
vshifton shift_on 0 0
vshift1 shift1 0 0
vshift0 shift0 0 0
xdut inp inn outp outn cm ib shift_on shift1 shift0 vdd vss rx_ctle
xref inpref innref outpref outnref cmref ibref vss vss vss vdd vss rx_ctle

* four slicers on each copy, one phase in reset and one evaluating
vreset clkreset 0 0
veval clkeval 0 {vdd}
vslicer vddslicer 0 {vdd}
xsa1 outp outn clkreset decp1 decn1 intp1 intn1 vddslicer vss rx_sa
xsa2 outp outn clkreset decp2 decn2 intp2 intn2 vddslicer vss rx_sa
xsa3 outp outn clkeval decp3 decn3 intp3 intn3 vddslicer vss rx_sa
xsa4 outp outn clkeval decp4 decn4 intp4 intn4 vddslicer vss rx_sa
xsaref1 outpref outnref clkreset decpref1 decnref1 intpref1 intnref1 vddslicer vss rx_sa
xsaref2 outpref outnref clkreset decpref2 decnref2 intpref2 intnref2 vddslicer vss rx_sa
xsaref3 outpref outnref clkeval decpref3 decnref3 intpref3 intnref3 vddslicer vss rx_sa
xsaref4 outpref outnref clkeval decpref4 decnref4 intpref4 intnref4 vddslicer vss rx_sa
cwp outp vss 15f
cwn outn vss 15f
cwpref outpref vss 15f
cwnref outnref vss 15f

.control
set num_threads=1
op
set high = $&v(vdd)

foreach vcm 0.70 0.78 0.85
  alter vcommon dc=$vcm
  alter vdata dc=0
  echo "input_cm = $vcm"

  * shift off, codes toggling
  alter vshifton dc=0
  set toggle = 0
  set togglecm = 0
  foreach code 0 1 2 3
    let bit1 = floor($code/2)
    let bit0 = $code - 2*bit1
    let level1 = bit1*$high
    let level0 = bit0*$high
    alter vshift1 dc=$&level1
    alter vshift0 dc=$&level0
    op
    let vd = v(outp)-v(outn)
    let vc = (v(outp)+v(outn))/2
    if $code = 0
      set vdoff = $&vd
      set cmoff = $&vc
      let leak = abs(@n.xdut.xsinkon.nsg13_lv_nmos[ide]) + abs(@n.xdut.xsinkdummy.nsg13_lv_nmos[ide])
      let leak = leak + abs(@n.xdut.xsource.nsg13_lv_pmos[ide]) + abs(@n.xdut.xsourcedummy.nsg13_lv_pmos[ide])
      set leakoff = $&leak
    else
      let move = abs(vd - $vdoff)*1e3
      let movecm = abs(vc - $cmoff)*1e3
      if move > $toggle
        set toggle = $&move
      end
      if movecm > $togglecm
        set togglecm = $&movecm
      end
    end
  end
  echo "off_toggle_mv = $toggle"
  echo "off_toggle_cm_mv = $togglecm"

  * shift on at each setting, input at zero
  alter vshifton dc=$high
  foreach code 0 1 2 3
    let bit1 = floor($code/2)
    let bit0 = $code - 2*bit1
    let level1 = bit1*$high
    let level0 = bit0*$high
    alter vshift1 dc=$&level1
    alter vshift0 dc=$&level0
    op
    let lambda = ($vdoff - (v(outp)-v(outn)))*1e3
    let cmmove = ((v(outp)+v(outn))/2 - $cmoff)*1e3
    let sink = @n.xdut.xsinkon.nsg13_lv_nmos[ide]*1e6
    let source = abs(@n.xdut.xsource.nsg13_lv_pmos[ide])*1e6
    echo "lambda_mv_$code = $&lambda"
    echo "cm_move_mv_$code = $&cmmove"
    echo "sink_ua_$code = $&sink"
    echo "source_ua_$code = $&source"
  end

  * off leakage against the devices removed: their drain currents times twice the shift per unit of
  * on current, which bounds the load resistance from above
  set lambdazero = $&lambda
  let leakbound = 2*lambda/(sink + source)*$leakoff*1e6
  let leakna = $leakoff*1e9
  echo "off_leak_na = $&leakna"
  echo "off_leak_bound_mv = $&leakbound"

  * inputs that give -210 mV (a zero at the largest main cursor) and +100 and +200 mV (the two
  * levels that training reads) with the shift off
  alter vshift1 dc=$high
  alter vshift0 dc=$high
  alter vshifton dc=0
  dc vdata -4 4 5m
  let vd = v(outp)-v(outn)
  let units = v(data)
  meas dc extreme find units when vd=-0.21
  meas dc readlow find units when vd=0.1
  meas dc readhigh find units when vd=0.2
  set labels = ( readlow readhigh extreme )
  set index = 0
  foreach value $&readlow $&readhigh $&extreme
    let index = $index + 1
    set index = $&index
    alter vdata dc=$value
    alter vshifton dc=0
    op
    let vd = v(outp)-v(outn)
    set vdpoint = $&vd
    if $index = 3
      let margin = (@n.xdut.xmp.nsg13_lv_nmos[vds] - @n.xdut.xmp.nsg13_lv_nmos[vdss])*1e3
      echo "margin_off_mv_xmp = $&margin"
      let margin = (@n.xdut.xmn.nsg13_lv_nmos[vds] - @n.xdut.xmn.nsg13_lv_nmos[vdss])*1e3
      echo "margin_off_mv_xmn = $&margin"
      let margin = (@n.xdut.xtp.nsg13_lv_nmos[vds] - @n.xdut.xtp.nsg13_lv_nmos[vdss])*1e3
      echo "margin_off_mv_xtp = $&margin"
      let margin = (@n.xdut.xtn.nsg13_lv_nmos[vds] - @n.xdut.xtn.nsg13_lv_nmos[vdss])*1e3
      echo "margin_off_mv_xtn = $&margin"
    end
    alter vshifton dc=$high
    op
    let lambda = ($vdpoint - (v(outp)-v(outn)))*1e3
    echo "lambda_mv_3_$labels[$index] = $&lambda"
  end

  * saturation margins with the shift on at the extreme, vds - vdsat
  let vd = (v(outp)-v(outn))*1e3
  echo "extreme_shifted_mv = $&vd"
  set lowest = 1000
  let margin = (@n.xdut.xmp.nsg13_lv_nmos[vds] - @n.xdut.xmp.nsg13_lv_nmos[vdss])*1e3
  echo "margin_on_mv_xmp = $&margin"
  if margin < $lowest
    set lowest = $&margin
  end
  let margin = (@n.xdut.xmn.nsg13_lv_nmos[vds] - @n.xdut.xmn.nsg13_lv_nmos[vdss])*1e3
  echo "margin_on_mv_xmn = $&margin"
  if margin < $lowest
    set lowest = $&margin
  end
  let margin = (@n.xdut.xtp.nsg13_lv_nmos[vds] - @n.xdut.xtp.nsg13_lv_nmos[vdss])*1e3
  echo "margin_on_mv_xtp = $&margin"
  if margin < $lowest
    set lowest = $&margin
  end
  let margin = (@n.xdut.xtn.nsg13_lv_nmos[vds] - @n.xdut.xtn.nsg13_lv_nmos[vdss])*1e3
  echo "margin_on_mv_xtn = $&margin"
  if margin < $lowest
    set lowest = $&margin
  end
  let margin = (@n.xdut.xsinkbase.nsg13_lv_nmos[vds] - @n.xdut.xsinkbase.nsg13_lv_nmos[vdss])*1e3
  echo "margin_on_mv_xsinkbase = $&margin"
  if margin < $lowest
    set lowest = $&margin
  end
  let margin = (@n.xdut.xsinkb0.nsg13_lv_nmos[vds] - @n.xdut.xsinkb0.nsg13_lv_nmos[vdss])*1e3
  echo "margin_on_mv_xsinkb0 = $&margin"
  if margin < $lowest
    set lowest = $&margin
  end
  let margin = (@n.xdut.xsinkb1.nsg13_lv_nmos[vds] - @n.xdut.xsinkb1.nsg13_lv_nmos[vdss])*1e3
  echo "margin_on_mv_xsinkb1 = $&margin"
  if margin < $lowest
    set lowest = $&margin
  end
  let margin = (@n.xdut.xrefbase.nsg13_lv_nmos[vds] - @n.xdut.xrefbase.nsg13_lv_nmos[vdss])*1e3
  echo "margin_on_mv_xrefbase = $&margin"
  if margin < $lowest
    set lowest = $&margin
  end
  let margin = (@n.xdut.xrefb0.nsg13_lv_nmos[vds] - @n.xdut.xrefb0.nsg13_lv_nmos[vdss])*1e3
  echo "margin_on_mv_xrefb0 = $&margin"
  if margin < $lowest
    set lowest = $&margin
  end
  let margin = (@n.xdut.xrefb1.nsg13_lv_nmos[vds] - @n.xdut.xrefb1.nsg13_lv_nmos[vdss])*1e3
  echo "margin_on_mv_xrefb1 = $&margin"
  if margin < $lowest
    set lowest = $&margin
  end
  let margin = (abs(@n.xdut.xsource.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsource.nsg13_lv_pmos[vdss]))*1e3
  echo "margin_on_mv_xsource = $&margin"
  if margin < $lowest
    set lowest = $&margin
  end
  let margin = (abs(@n.xdut.xmirror.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmirror.nsg13_lv_pmos[vdss]))*1e3
  echo "margin_on_mv_xmirror = $&margin"
  if margin < $lowest
    set lowest = $&margin
  end
  echo "margin_on_lowest_mv = $lowest"
  let switch = @n.xdut.xsinkon.nsg13_lv_nmos[vds]*1e3
  echo "switch_vds_mv = $&switch"
  alter vdata dc=0

end

* prbs7 at 0.78 V in with the largest setting, against the copy with the shift held off. lambda is
* averaged over 100 ps windows, 200 to 300 ps after the centre of each bit, on the two levels that
* training reads, (1, 1) and (1, 0); a (1, 0) sample follows a zero at -(L + lambda)
alter vcommon dc=0.78
alter vdata dc=0
alter vshifton dc=$high
alter vshift1 dc=$high
alter vshift0 dc=$high
tran 5p 84.375n
let lambda = ((v(outpref)-v(outnref)) - (v(outp)-v(outn)))*1e3
let level11 = lambda*v(window11)
let level10 = lambda*v(window10)
let width11 = v(window11)
let width10 = v(window10)
meas tran area11 integ level11
meas tran area10 integ level10
meas tran time11 integ width11
meas tran time10 integ width10
let mean11 = area11/time11
let mean10 = area10/time10
let difference = mean10 - mean11
echo "tran_lambda_11_mv = $&mean11"
echo "tran_lambda_10_mv = $&mean10"
echo "tran_lambda_10_minus_11_mv = $&difference"
let inside = v(window11) + v(window10)
let high11 = lambda*inside - 1e4*(1 - inside)
let low11 = lambda*inside + 1e4*(1 - inside)
meas tran tran_lambda_read_max max high11
meas tran tran_lambda_read_min min low11
let shifted = (v(outp)-v(outn))*1e3
meas tran tran_shifted_min min shifted from=5n
.endc
.end
