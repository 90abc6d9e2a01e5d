# Verilog-A model

model/amprailgain.va is a two-stage macromodel of the whole amplifier with the top cell's thirteen pins. Its parameters are fitted at one corner from short transistor benches, and it is used where transistor runs are too long for CI, such as the THD sweeps over gain and frequency. `make model` compiles it with OpenVAF into build/model/amprailgain.osdi, which every run of the model loads with `pre_osdi` and an absolute path.

## Equations

The input stage is a transconductance whose value follows the common mode vcm = (INA + INN)/2, where INA is the amplifier's non-inverting input:

    x  = (vcm - VDD/2) / (VDD/2 - cmedge), held within +-1.2
    gm = gm0 (1 + gmc1 x + gmc2 x^2 + gmc3 x^3 + gmc4 x^4)
    vd = INA - INN - vos - vosstep (share - 1/2) + en
    share = 1 / (1 + exp(-(vcm - VDD/2 - vshare) / wshare))
    i1 = itail tanh(gm vd / itail)

where en is the input-referred noise (white density enwhite, flicker density enflicker at 1 Hz, in V/rtHz) and share is the N pair's part of the input stage. The first-stage current reaches node x through a lag tau1 (the folding nodes), and x has r1 and c1 to ground. The Miller capacitance cc in series with its nulling resistance rz joins x to OUT.

The class-AB output splits the drive d = -gm2 V(x) into a source and a sink current that each carry iq at rest:

    isrc = isource tanh((sqrt(d^2 + 4 iq^2) + d) / (2 isource))
    isnk = isink   tanh((sqrt(d^2 + 4 iq^2) - d) / (2 isink))
    I(VDD -> OUT) = isrc (1 - exp(-(VDD - OUT)/vsatp))
    I(OUT -> VSS) = isnk (1 - exp(-(OUT - VSS)/vsatn)) + (OUT - VDD/2)/ro

so each side is limited to its drive current and loses its gain within a few vsatp (or vsatn) of its rail, and OUT cannot pass the supply pins.

The gain string is the resistance rstring from OUT to VREF. G1 and G0 are read against VDD/2 through tanh with a width of vlogic, so the tap ratio beta = 2^-(G0 + 2 G1) moves smoothly between 1, 1/2, 1/4 and 1/8. INN is driven from the tap voltage VREF + beta (OUT - VREF) through the tap's Thevenin resistance rstring beta (1 - beta) plus the gate resistance rgate, and INA and INN each carry cin.

G2 is read the same way into sel2, which switches the network as subunity does. In the first range INA follows INP through rbypass. In the second range the tap is open, INA is held at VREF through rvref, RF (rf in parallel with cf) joins OUT to INN, and RIN = rf 2^(1 + G0 + 2 G1) joins INP to INN, so the gain is -1/2 to -1/16. The gates' share is inside rf, since each tap gate of RIN has the same share of its resistance as the RF gate.

## Parameters

The model bench (`signoff sim signoff/amprailgain.toml model --corner CORNER`) fits the parameters and prints each one with its source. It writes the fitted `.model` line to amprailgain_fit.model in its run folder. In the sign-off configuration the core (input_stage and gm_loop) is extracted from its layout and the other blocks come from their schematics.

| Parameter | Meaning | Source |
|---|---|---|
| gm0, gmc1 to gmc4 | total input gm at VDD/2 and its shape over common mode | extracted core, benches/model/gm_cm.sp (the gm bench's method, 100 mV levels), fourth-order fit |
| itail | first-stage current limit | model, gm0 times 2 n kT/q with n = 1.4 |
| cc, rz | Miller capacitance and nulling resistance | schematic, the MIM capacitors from OUT in output_stage and their series res_high_po, simulated alone at the corner |
| rstring, rgate | string resistance and gain-8 gate resistance | schematic, fb_string at the corner |
| rf, cf, rbypass, rvref | RF with its gate, the capacitance from OUT to INN at -1/2 at 100 kHz, the bypass and the VREF gate | schematic, subunity at the corner |
| gm2, ro, iq, c1 | output pair gm, output resistance, quiescent current, gate capacitance | schematic, output_stage at the operating point of benches/model/openloop.sp |
| r1 | first-stage resistance | extracted core, open-loop DC gain with OUT at VREF |
| tau1 | lag of the folding nodes | extracted core, open-loop response from a thirtieth of its unity-gain frequency up to it |
| vsatn, vsatp | output headroom of the sink and source side | extracted core, open-loop DC gain with OUT at VREF - 0.65 V and VREF + 0.65 V |
| enwhite, enflicker | input-referred noise | extracted core, .noise of the whole amplifier at gain 8, 10 Hz to 100 kHz |
| cin, vos, vosstep, vshare, wshare, isource, isink, vlogic, cmedge | | model defaults (cin 1 pF, offsets 0, drive limits 3 mA) |

Where the transistors' open-loop gain at a full-scale peak is above the model's with no headroom loss at all, the fit returns the smallest headroom it tries (1 mV). It does so for vsatn at all three corners.

## Comparison with the transistors

The bench runs the whole amprailgain (extracted core, synthesised testctl) and the fitted model in the same deck, benches/model/closed_loop.sp, at gain 8 with the input through 1 kOhm, VREF through 100 Ohm and 10 kOhm and 10 pF on OUT. RSTN is held low through 100 Ohm for the whole run. RSTN low keeps testctl out of test mode with its gain decode working, the state it has after a supply ramp, so one operating point stands in for the ramp. The -3 dB bandwidth is read from an AC sweep at three output levels: OUT at VREF, and OUT at VREF - 0.65 V and VREF + 0.65 V, the peaks of the 1.3 Vpp full-scale sine that the THD row and the sweeps use (0.16 V from each rail at 1.62 V, 0.25 V at 1.8 V). model.bw_err_pct is the largest of the three differences, and model.bw_model_khz and model.bw_transistor_khz are the smallest bandwidth of each.

| Corner | Transistors (kHz) | Model (kHz) | Error (%) | Worst level |
|---|---|---|---|---|
| tt | 410.6 | 420.1 | 2.31 | VREF + 0.65 V |
| ss_cold | 283.8 | 288.7 | 1.87 | VREF + 0.65 V |
| ff_hot | 569.3 | 603.6 | 6.01 | VREF + 0.65 V |

These come from the fits that `make thd-sweep` ran (`signoff sim signoff/amprailgain.toml model --corner CORNER --samples 0 -j 1`) at commit d3b548d on 2026-12-26, with the gain-boosted input stage. The same fits read the model's open-loop gain at the full-scale peaks as 97.98 to 117.81 dB. The whole bench takes about 75 s at one corner on one core.

The method was first tried on the model itself with hand-chosen parameters (tests/test_model_fit.py): with a single dominant pole, the bandwidth at gain 8 is gm0/(2 pi cc) times the share of OUT that reaches INN, 1/8 + 7/8 x 100/8100 because VREF moves through its 100 Ohm, which is 648.4 kHz for gm0 = 450 uS and cc = 15 pF. The bench's deck reads it within 1 % at all three levels.

## Bandwidth row

The project row model_bandwidth_gain8 holds the model's gain-8 bandwidth to at least 224 kHz. A single pole there droops the gain by 0.1 % at 10 kHz, the top of the signal band, which is a tenth of the function row's 1 % gain error. In the runs above the nominal circuit has 29 % margin at ss_cold (288.7 kHz), 88 % at tt and 169 % at ff_hot. The planted fault tests/faults/miller_doubled.patch draws both Miller capacitors at twice their area, and the model then read 188.6 kHz at tt and 132.0 kHz at ss_cold at commit 7943286, before the gain-boosted input stage; those two figures were not read again.

## THD sweeps

`make thd-sweep` fits the model at tt, ss_cold and ff_hot and runs a 1.3 Vpp sine at OUT for gains 1, 2, 4 and 8, and a 1.3 Vpp sine at INP for gains -1/2 to -1/16, at 100 Hz, 1, 5, 10 and 20 kHz. It writes model/thd_sweep.md, with the command, commit and date and every failure, and model/thd_sweep.csv. It also runs the transistors' thd bench at each corner, without mismatch samples, for the point that CI runs (gain 1, 10 kHz). The whole sweep takes about 8 minutes. `make thd-plot` draws doc/thd_sweep.png from the CSV and needs requirements-plot.txt.

![THD of the model against frequency](thd_sweep.png)

In the model the distortion comes from its nonlinear terms (the output headroom, the class-AB split, gm over common mode and the first stage's tanh), divided by the loop gain. It therefore rises by about 6 dB for each doubling of gain or frequency. At the CI point the model reads 7.2 to 15.8 dB lower THD than the transistors (-86.8 against -75.1 dB at tt, in the runs of `make thd-sweep` at commit d3b548d). Before the input stage was gain-boosted the gap was 5.3 to 5.8 dB (-82.2 against -76.9 dB at tt, commit e56856f). The boosters raised the fitted open-loop gain at the full-scale peaks, so the model's headroom term now distorts less, while the transistors' THD moved by less than 2 dB. That points at a source that the model lacks. The likely one is the transistors' offset moving with common mode as the input moves between the N and P pairs: at tt the follower's DC error in benches/model/gm_cm.sp varied by about 70 uV over the 1.3 Vpp swing (read before the boosters), the same order as the harmonics at -75 dB (about 110 uV). This was not checked further. The model has such a step as vosstep but the fit leaves it at 0, so the sweeps should be read as 7 to 16 dB optimistic.

## What the model leaves out

- Test mode and the serial port. CSN, SCK, SDI, RSTN, G2, G1 and G0 are loaded by 1 TOhm only, and ATEST is open (1 TOhm to VSS).
- Mismatch, except through the offset parameters vos and vosstep, which the fit leaves at 0.
- The offset's change with common mode, which is the likely reason why the model reads lower THD than the transistors at gain 1.
- Temperature and supply, except through the corner at which it was fitted. A fit is valid at its own corner only.
- Supply current of the bias and the input stage. Only the output pair's current flows from VDD.
- The gain string's tap errors and the gate resistance at gains other than 8.
