input stage transient, 1.6 gb/s prbs7 at 30 mv and 350 mv through 50 ohm a side
.include corner.spice
.include ../cir/rx_instage.sp
.include ../cir/rx_bias.sp
.include ../cir/rx_ctle.sp

.param cm=0.6 amp=0.03
vsup vdd 0 {vdd}
* bias from rx_bias on a supply of its own, so that its current stays out of the figure
vbias vbias 0 {vdd}
xbias ib ibc ibdac vbias 0 rx_bias
* ib_dac into one diode standing in for the four dacs, because its load does not reach the stage
* (with four idle rx_dac, instage_ac.sp gave the same figures to every digit at tt in 17 times the cpu time)
xdacload ibdac ibdac 0 0 sg13_lv_nmos w=1u l=1u m=4
cw_ib ib 0 2f
cw_ibc ibc 0 2f
cw_ibdac ibdac 0 5f

* eight preamble bits then one prbs7 period (x^7 + x^6 + 1), 83 ps edges (50 ps 20 to 80%)
vpat pat 0 pwl(
+ 0p 1 625p 1 708p -1 1250p -1 1333p 1 1875p 1 1958p -1 2500p -1 2583p 1 3750p 1 3833p -1 5000p -1
+ 5083p 1 5625p 1 5708p -1 9375p -1 9458p 1 10000p 1 10083p -1 13125p -1 13208p 1 14375p 1
+ 14458p -1 16875p -1 16958p 1 17500p 1 17583p -1 18125p -1 18208p 1 18750p 1 18833p -1 20625p -1
+ 20708p 1 23125p 1 23208p -1 24375p -1 24458p 1 25000p 1 25083p -1 26875p -1 26958p 1 27500p 1
+ 27583p -1 28125p -1 28208p 1 29375p 1 29458p -1 30625p -1 30708p 1 32500p 1 32583p -1 33125p -1
+ 33208p 1 33750p 1 33833p -1 34375p -1 34458p 1 35000p 1 35083p -1 36250p -1 36333p 1 39375p 1
+ 39458p -1 40000p -1 40083p 1 40625p 1 40708p -1 43125p -1 43208p 1 45000p 1 45083p -1 46875p -1
+ 46958p 1 47500p 1 47583p -1 48750p -1 48833p 1 49375p 1 49458p -1 50625p -1 50708p 1 51875p 1
+ 51958p -1 52500p -1 52583p 1 53750p 1 53833p -1 54375p -1 54458p 1 55000p 1 55083p -1 55625p -1
+ 55708p 1 56875p 1 56958p -1 57500p -1 57583p 1 60000p 1 60083p -1 60625p -1 60708p 1 61875p 1
+ 61958p -1 63750p -1 63833p 1 65000p 1 65083p -1 65625p -1 65708p 1 66250p 1 66333p -1 67500p -1
+ 67583p 1 68125p 1 68208p -1 68750p -1 68833p 1 70625p 1 70708p -1 71250p -1 71333p 1 73125p 1
+ 73208p -1 74375p -1 74458p 1 75625p 1 75708p -1 76875p -1 76958p 1 77500p 1 77583p -1 78125p -1
+ 78208p 1 78750p 1 78833p -1 79375p -1 79458p 1 80000p 1 80083p -1 80625p -1 80708p 1 84458p 1
+ )
vcm cmi 0 {cm}
esp sp cmi pat 0 {amp/2}
esn sn cmi pat 0 {-amp/2}
rsp sp inp 50
rsn sn inn 50
xdut inp inn outp outn ib vdd 0 rx_instage

vld vld 0 {vdd}
xctle outp outn coutp coutn ccm ibc 0 0 0 vld 0 rx_ctle
cwp outp 0 10f
cwn outn 0 10f

.control
set num_threads=1
option noinit
compose bits values 1 0 1 0 1 1 0 0 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1
echo "cm_v  amp_mv  best_phase_ps  worst_margin_mv  wrong_bits  peak_out_mv"
let wrong_total = 0
let margin_30mv = 1e3
foreach c 0.2 0.6 1.0
  foreach a 0.03 0.35
    alterparam cm = $c
    alterparam amp = $a
    reset
    tran 4p 85n
    * resample on the 4 ps grid, so each bit is read by index
    linearize v(outp) v(outn)
    let vout = v(outp)-v(outn)
    let best = -1
    let bestph = 0
    let bestwrong = 0
    let ph = 312.5p
    * scan the sampling phase over one unit interval after the bit centre, worst bit at each
    while ph < 1000p
      let worst = 1
      let wrong = 0
      let k = 8
      while k < 135
        let index = floor((k*625p + ph)/4p + 0.5)
        let vk = vout[$&index]
        let s = 2*bits[k]-1
        let m = s*vk
        if m < worst
          let worst = m
        end
        if m < 0
          let wrong = wrong+1
        end
        let k = k+1
      end
      if worst > best
        let best = worst
        let bestph = ph
        let bestwrong = wrong
      end
      let ph = ph+78.125p
    end
    let vpk = vecmax(vout)
    let bestph = bestph*1e12
    let best = best*1e3
    let vpk = vpk*1e3
    let amv = $a*1e3
    echo "$c $&amv $&bestph $&best $&bestwrong $&vpk"
    let wrong_total = wrong_total+bestwrong
    if amv < 100
      if best < margin_30mv
        let margin_30mv = best
      end
    end
  end
end
print wrong_total
print margin_30mv
.endc
.end
