* Integrator and detector loop stability
.include cells/integrator.sp
.include cells/phase_detector.sp
.include cells/transconductor.sp
.include cells/starve_bias.sp
.include cells/bias_gen.sp

* detector, integrator and transconductor with their own bias in the 400 MHz band
* The detector window is open with S and E both high, so both pairs load the summing nodes and
* the detector common-mode loop is closed. The starve bias sets vbn, from which the detector
* copies its current, as in the loop.
.subckt loop_stage sum_p sum_n ctrl_p ctrl_n vdd vss
iiref vdd iref 10u
xbias iref vdd vdd iband itc iota vdd vss bias_gen
xstarve iband ifine vbn vbp vdd vss starve_bias
ven en_src vss {vdd}
vsp s_src vss {vdd}
vsn sb_src vss 0
rsp en_src window 50
rsi en_src enable 50
rs1 s_src s_p 50
rs2 sb_src s_n 50
re1 s_src e_p 50
re2 sb_src e_n 50
rr1 s_src pre_p 50
rr2 sb_src pre_n 50
ro1 sb_src post_p 50
ro2 s_src post_n 50
xpd s_p s_n e_p e_n pre_p pre_n post_p post_n window sum_p sum_n vbn vdd vss phase_detector
xint sum_p sum_n ctrl_p ctrl_n enable iota vdd vss integrator
xtc ctrl_p ctrl_n ifine itc vdd vss transconductor
cwp ctrl_p vss 20f
cwn ctrl_n vss 20f
.ends loop_stage

vdd vdd 0 {vdd}
vss vss 0 0

* differential loop, voltage injection
* Cint is a kit cap_cmim whose model puts 55 mOhm in series with the plate; a current across that
* resistor is a series voltage of i x 55 mOhm, so both injections sit inside the loop.
xdv sdv_p sdv_n cdv_p cdv_n vdd vss loop_stage
idvp cdv_p xdv.xint.xcintp.1 dc 0 ac 1
idvn cdv_n xdv.xint.xcintn.1 dc 0 ac 1 180

* differential loop, current injection
xdi sdi_p sdi_n cdi_p cdi_n vdd vss loop_stage
idip vss xdi.xint.xcintp.1 dc 0 ac 1
idin vss xdi.xint.xcintn.1 dc 0 ac 1 180

* CMFB loop, closed and with its control node held
* Holding the control node at AC ground removes only the CMFB gain, so the ratio of the two
* output common-mode impedances gives its return ratio (Blackman).
xcc scc_p scc_n ccc_p ccc_n vdd vss loop_stage
iccp vss ccc_p dc 0 ac 0.5
iccn vss ccc_n dc 0 ac 0.5
xco sco_p sco_n cco_p cco_n vdd vss loop_stage
icop vss cco_p dc 0 ac 0.5
icon vss cco_n dc 0 ac 0.5
ccmhold xco.xint.cmr vdd 1

* detector common-mode loop, closed and with its trim node held
xpc spc_p spc_n cpc_p cpc_n vdd vss loop_stage
ipcp vss spc_p dc 0 ac 0.5
ipcn vss spc_n dc 0 ac 0.5
xpo spo_p spo_n cpo_p cpo_n vdd vss loop_stage
ipop vss spo_p dc 0 ac 0.5
ipon vss spo_n dc 0 ac 0.5
cpdhold xpo.xpd.pp vdd 1

.ac dec 40 1k 100g

.control
run

* combine the two differential injections
let rser = 0.055
let va = v(cdv_p) - v(cdv_n)
let tv = -va / (va + 2 * rser)
let iap = (v(xdi.xint.xcintp.1) - v(cdi_p)) / rser
let ian = (v(xdi.xint.xcintn.1) - v(cdi_n)) / rser
let ia = (iap - ian) / 2
let ti = ia / (1 - ia)
let tdiff = (tv * ti - 1) / (tv + ti + 2)

* return ratios from the impedance pairs
let zcc = (v(ccc_p) + v(ccc_n)) / 2
let zco = (v(cco_p) + v(cco_n)) / 2
let tcm = zco / zcc - 1
let zpc = (v(spc_p) + v(spc_n)) / 2
let zpo = (v(spo_p) + v(spo_n)) / 2
let tpd = zpo / zpc - 1

* take the worst phase margin over every downward unity crossing
* A loop that never crosses unity reports zero, so a dead loop cannot pass.
let loop = 0
while loop < 3
  if loop = 0
    let tl = tdiff
  end
  if loop = 1
    let tl = tcm
  end
  if loop = 2
    let tl = tpd
  end
  let gdb = db(tl)
  let phdeg = 180 / pi * cph(tl)
  let lf = log10(frequency)
  let n = length(gdb)
  let i = 0
  let fu = 0
  let pm = 999
  while i < n - 1
    if gdb[i] >= 0
      if gdb[i + 1] < 0
        let frac = gdb[i] / (gdb[i] - gdb[i + 1])
        let pu = phdeg[i] + frac * (phdeg[i + 1] - phdeg[i])
        let pmi = 180 + pu - 360 * floor((180 + pu) / 360 + 0.5)
        if pmi < pm
          let pm = pmi
          let fu = 10 ^ (lf[i] + frac * (lf[i + 1] - lf[i]))
        end
      end
    end
    let i = i + 1
  end
  if fu = 0
    let pm = 0
  end
  if loop = 0
    let pm_diff = real(pm)
    let f_diff = real(fu) / 1e6
  end
  if loop = 1
    let pm_cm = real(pm)
    let f_cm = real(fu) / 1e6
  end
  if loop = 2
    let pm_pd = real(pm)
    let f_pd = real(fu) / 1e6
  end
  let loop = loop + 1
end
echo "phase_margin_deg = $&pm_diff"
echo "cm_phase_margin_deg = $&pm_cm"
echo "pd_cm_phase_margin_deg = $&pm_pd"
echo "unity-gain frequencies in MHz: differential $&f_diff, CMFB $&f_cm, detector common mode $&f_pd"
.endc
.end
