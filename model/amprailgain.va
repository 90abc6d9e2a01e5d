// Behavioural model of amprailgain, with parameters fitted at one corner by amprail/model_bench.py
`include "constants.vams"
`include "disciplines.vams"

module amprailgain(VDD, VSS, INP, VREF, OUT, G1, G0, CSN, SCK, SDI, RSTN, ATEST, G2);
  inout VDD, VSS, INP, VREF, OUT, G1, G0, CSN, SCK, SDI, RSTN, ATEST, G2;
  electrical VDD, VSS, INP, VREF, OUT, G1, G0, CSN, SCK, SDI, RSTN, ATEST, G2;
  electrical ina, inn, fold, x, z, en;

  // input stage
  parameter real gm0 = 450e-6 from (0:inf);
  parameter real gmc1 = 0.0;
  parameter real gmc2 = 0.0;
  parameter real gmc3 = 0.0;
  parameter real gmc4 = 0.0;
  parameter real cmedge = 0.1 from [0:inf);
  parameter real itail = 60e-6 from (0:inf);
  parameter real cin = 1e-12 from [0:inf);

  // offset and the N/P share
  parameter real vos = 0.0;
  parameter real vosstep = 0.0;
  parameter real vshare = 0.0;
  parameter real wshare = 0.1 from (0:inf);

  // noise, input-referred
  parameter real enwhite = 0.0 from [0:inf);
  parameter real enflicker = 0.0 from [0:inf);

  // first stage and compensation
  parameter real tau1 = 0.0 from [0:inf);
  parameter real r1 = 10e6 from (0:inf);
  parameter real c1 = 0.5e-12 from (0:inf);
  parameter real cc = 15e-12 from (0:inf);
  parameter real rz = 10e3 from [0:inf);

  // class-AB output
  parameter real gm2 = 2e-3 from (0:inf);
  parameter real ro = 100e3 from (0:inf);
  parameter real iq = 80e-6 from (0:inf);
  parameter real isource = 3e-3 from (0:inf);
  parameter real isink = 3e-3 from (0:inf);
  parameter real vsatp = 0.1 from (0:inf);
  parameter real vsatn = 0.1 from (0:inf);
  parameter real cout = 0.0 from [0:inf);

  // gain string and taps
  parameter real rstring = 40e3 from (0:inf);
  parameter real rgate = 500.0 from [0:inf);
  parameter real vlogic = 0.05 from (0:inf);

  // range below unity: RF with its gate and capacitor, RIN at 2 to 16 RF,
  // the bypass from INP to INA and the gate that holds INA at VREF
  parameter real rf = 61e3 from (0:inf);
  parameter real cf = 2.5e-12 from [0:inf);
  parameter real rbypass = 300.0 from (0:inf);
  parameter real rvref = 200.0 from (0:inf);

  // test pins are open
  parameter real gleak = 1e-12 from (0:inf);

  real vmid, vcm, xcm, gm, vd, share, i1;
  real sel2, sel1, sel0, beta, vtap, rtap, rin;
  real drive, both, isrc, isnk, hsrc, hsnk;

  analog begin
    vmid = 0.5 * (V(VDD) + V(VSS));

    // gain code, read against VDD/2
    sel2 = 0.5 * (1.0 + tanh((V(G2) - vmid) / vlogic));
    sel1 = 0.5 * (1.0 + tanh((V(G1) - vmid) / vlogic));
    sel0 = 0.5 * (1.0 + tanh((V(G0) - vmid) / vlogic));
    beta = exp(-`M_LN2 * (sel0 + 2.0 * sel1));

    // string from OUT to VREF, Thevenin source at the selected tap; every
    // tap is open in the second range
    vtap = V(VREF) + beta * V(OUT, VREF);
    rtap = rstring * beta * (1.0 - beta) + rgate;
    I(OUT, VREF) <+ V(OUT, VREF) / rstring;
    I(inn, VSS) <+ (1.0 - sel2) * (V(inn) - vtap) / rtap;
    I(inn, VSS) <+ cin * ddt(V(inn, VSS));

    // INA from INP through the bypass in the first range, at VREF in the second
    I(INP, ina) <+ (1.0 - sel2) * V(INP, ina) / rbypass;
    I(ina, VREF) <+ sel2 * V(ina, VREF) / rvref;
    I(ina, VSS) <+ gleak * V(ina, VSS);
    I(ina, VSS) <+ cin * ddt(V(ina, VSS));

    // second range: RF from OUT and RIN from INP into INN
    rin = rf * exp(`M_LN2 * (1.0 + sel0 + 2.0 * sel1));
    I(OUT, inn) <+ sel2 * V(OUT, inn) / rf;
    I(OUT, inn) <+ sel2 * cf * ddt(V(OUT, inn));
    I(INP, inn) <+ sel2 * V(INP, inn) / rin;

    // input noise on a 1 Ohm node, so V(en) is the density itself
    I(en) <+ V(en);
    I(en) <+ white_noise(enwhite * enwhite, "white");
    I(en) <+ flicker_noise(enflicker * enflicker, 1.0, "flicker");

    // total gm against common mode, polynomial over 0.1 V to VDD-0.1 V
    vcm = 0.5 * (V(ina) + V(inn));
    xcm = (vcm - vmid) / max(vmid - cmedge, 0.1);
    xcm = min(max(xcm, -1.2), 1.2);
    gm = gm0 * (1.0 + xcm * (gmc1 + xcm * (gmc2 + xcm * (gmc3 + xcm * gmc4))));
    gm = max(gm, 0.05 * gm0);

    // offset, with a step between the N-only and P-only ends
    share = 1.0 / (1.0 + exp(-(vcm - vmid - vshare) / wshare));
    vd = V(ina, inn) - vos - vosstep * (share - 0.5) + V(en);

    // first stage, lagged by the folding nodes, into its own resistance
    // and capacitance. V(fold) carries i1/gm0, so it is of the order of
    // the input and keeps the simulator's voltage tolerances meaningful.
    i1 = itail * tanh(gm * vd / itail);
    I(fold) <+ V(fold) - i1 / gm0;
    I(fold) <+ tau1 * ddt(V(fold));
    I(x) <+ gm0 * V(fold);
    I(x) <+ V(x) / r1;
    I(x) <+ c1 * ddt(V(x));

    // Miller capacitance with its nulling resistor
    I(x, z) <+ V(x, z) / rz;
    I(z, OUT) <+ cc * ddt(V(z, OUT));

    // class-AB output: each side carries iq at rest, is limited to its
    // drive current, and loses its gain within a few vsatp or vsatn of its rail
    drive = -gm2 * V(x);
    both = sqrt(drive * drive + 4.0 * iq * iq);
    isrc = isource * tanh(0.5 * (both + drive) / isource);
    isnk = isink * tanh(0.5 * (both - drive) / isink);
    hsrc = 1.0 - exp(-max(V(VDD, OUT), 0.0) / vsatp);
    hsnk = 1.0 - exp(-max(V(OUT, VSS), 0.0) / vsatn);
    I(VDD, OUT) <+ isrc * hsrc;
    I(OUT, VSS) <+ isnk * hsnk;
    I(OUT, VSS) <+ (V(OUT) - vmid) / ro;
    I(OUT, VSS) <+ cout * ddt(V(OUT, VSS));

    // test port and ATEST, not modelled
    I(CSN, VSS) <+ gleak * V(CSN, VSS);
    I(SCK, VSS) <+ gleak * V(SCK, VSS);
    I(SDI, VSS) <+ gleak * V(SDI, VSS);
    I(RSTN, VSS) <+ gleak * V(RSTN, VSS);
    I(ATEST, VSS) <+ gleak * V(ATEST, VSS);
    I(G1, VSS) <+ gleak * V(G1, VSS);
    I(G0, VSS) <+ gleak * V(G0, VSS);
    I(G2, VSS) <+ gleak * V(G2, VSS);
  end
endmodule
