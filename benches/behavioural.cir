* Vioquad behavioural loop: ideal PFD, pump, third-order filter, phase-integrating oscillator, /26.
* The reference for the transistor loop and the start of the sampled model; every block is ideal.
* Writes behavioural.txt (wrdata): v(ref) v(div) v(vctrl) v(vtune) v(outp) v(outn).

.param fref = 156.25meg          ; reference, T_ref = 6.4 ns
.param ndiv = 26                 ; integer mode: 4.0625 GHz
.param fband = 4.05g             ; oscillator at vtune = 0.6 V: 12.5 MHz below the target
.param kvco = 200meg             ; Hz/V, the varactor's design gain
.param icp = 100u                ; pump current
.param ibleed = 12u              ; bleed, sinking from vctrl: a constant offset of 0.12 T_ref
.param trel = 20n                ; vctrl held at 0.6 V until here

* reference: ideal 0/1.2 V pulse, 20 ps edges, first rising edge at 1 ns
Vref ref 0 pulse(0 1.2 1n 20p 20p {0.5/fref-20p} {1/fref})

* PFD: two D flip-flops clocked by ref and div, reset together 200 ps after both are up
* (the architecture's 150-250 ps reset delay); every bridge and gate has its delays set
* (the bridge fires at the first time step past 0.7 V: up to one step, 4 ps, late)
aref [ref div] [refd divd] adc_pfd
.model adc_pfd adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
ahi hi pullup
.model pullup d_pullup(load=1e-15)
aup hi refd null rst up upb dff
adn hi divd null rst dn dnb dff
.model dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)
arst [up dn] rst and_rst
.model and_rst d_and(rise_delay=200p fall_delay=1p)
apump [up dn] [upa dna] dac_pump
.model dac_pump dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

* pump: icp out on up, icp in on dn, bleed always in
Bcp 0 vctrl I = {icp}*(v(upa) - v(dna))
Ibleed vctrl 0 {ibleed}

* hold: vctrl tied to 0.6 V through 10 ohm until trel (the pump's hold to vmid)
Vmid mid 0 0.6
Vhold hctl 0 pwl(0 1 {trel} 1 {trel+10p} 0)
Shold vctrl mid hctl 0 swhold
.model swhold sw(vt=0.5 vh=0 ron=10 roff=1e12)

* third-order loop filter, ideal parts (architecture start values: 2.12 MHz, 55 deg)
R1 vctrl z 11.5k
C1 z 0 41p
C2 vctrl 0 3.3p
R3 vctrl vtune 10k
C3 vtune 0 0.5p

* oscillator: phase in cycles integrated on a 1 nF capacitor fed 1 nA per Hz,
* f = fband + kvco*(vtune - 0.6); outputs +-0.6 V differential sine
Bphi 0 phi I = 1n*({fband} + {kvco}*(v(vtune) - 0.6))
Cphi phi 0 1n
Boutp outp 0 V = 0.6*sin(2*pi*v(phi))
Boutn outn 0 V = -0.6*sin(2*pi*v(phi))

* divider by ndiv from the same phase: a 0/1.2 V square rising each time phi/ndiv passes a whole
* number, with edges of about 60 ps (tanh of the sine, so the waveform stays smooth for the solver)
Bdiv div 0 V = 0.6 + 0.6*tanh(12*sin(2*pi*v(phi)/{ndiv}))

* the phase node has no DC path: start it at zero cycles
.ic v(phi)=0
* trap; at most 4 ps a step (61 points an oscillator cycle, and at most 4 ps of adc_bridge
* timing error at the PFD); 4 us holds the ~1.3 us lock and 2.7 us of settled windows
.options method=trap reltol=1e-4
.tran 1p 4u 0 4p

.control
set wr_singlescale
set wr_vecnames
run
wrdata behavioural.txt v(ref) v(div) v(vctrl) v(vtune) v(outp) v(outn)
.endc
.end
