// lo8_ring_va -- behavioural view of the eight-phase LO lo8_ring for a tile (issue 7), with the
// same pins in the same order as the transistor block (docs/pins.md), so a tile netlist swaps
// one for the other. Parameters are FITTED by vuoct8/lo_model.py from the characterisation
// (reports/corner_tt_pex.json when the extracted run exists, else reports/corner_tt.json) and
// written to blocks/lo8_lo_va/lo8_ring_va_params.spice; never typed by hand.
//
//   code   = b0 + 2 b1, each bit a smooth step at vbit (V(Bk) against VSS)
//   1/f^2  = a0 + a1 code + a2 (v - 0.5) + a3 (v - 0.5)^2,  v = VTUNE clamped to [vmin, vmax]
//            (an LC tank: 1/f^2 = 4 pi^2 L (C_fixed + code C_bank + C_var(v)))
//   phase  = fnom t + x, dx/dt = f - fnom (cycles; as blocks/lo8_vco_va: x stays small)
//   OUTk   = vcm + amp cos(2 pi phase - lagk)    (lagk: OUTk's lag behind OUT0 as characterised;
//            the wanted order is k x 45 deg, the default)
//   I(VDD -> VSS) = idd V(VDD,VSS)/vdd_nom (idd: the block supply without the IREF current); IREF: a resistor riref to VSS (a DC path; not fitted)
//
// Not modelled: start-up, amplitude against supply or corner, the phase noise (jitter).
// The PLL's lock bench keeps its own blocks/lo8_vco_va (VCO + ideal divider, one tuning curve).
`include "constants.vams"
`include "disciplines.vams"

module lo8_ring_va(vdd, vss, iref, vtune, b0, b1, out0, out1, out2, out3, out4, out5, out6, out7);
  inout vdd, vss, iref, vtune, b0, b1, out0, out1, out2, out3, out4, out5, out6, out7;
  electrical vdd, vss, iref, vtune, b0, b1, out0, out1, out2, out3, out4, out5, out6, out7;
  electrical x;                     // internal: the phase deviation (cycles, as a voltage)
  parameter real a0 = 1.95e-19;     // 1/Hz^2
  parameter real a1 = 7e-21;        // 1/Hz^2 per code step
  parameter real a2 = -2.5e-20;     // 1/Hz^2 per V
  parameter real a3 = 0.0;          // 1/Hz^2 per V^2
  parameter real fnom = 2.27e9;     // phase reference
  parameter real vmin = 0.3;
  parameter real vmax = 0.7;
  parameter real vcm = 0.9;
  parameter real amp = 0.55;
  parameter real idd = 38e-3;
  parameter real vdd_nom = 1.0;
  parameter real vbit = 0.5;
  parameter real riref = 3.5e3;
  parameter real lag1 = 45;         // deg, OUT1 behind OUT0
  parameter real lag2 = 90;
  parameter real lag3 = 135;
  parameter real lag4 = 180;
  parameter real lag5 = 225;
  parameter real lag6 = 270;
  parameter real lag7 = 315;
  real v, c, f, ph, run, s0, s1;
  analog begin
    v = V(vtune, vss);
    if (v < vmin) v = vmin;
    if (v > vmax) v = vmax;
    s0 = 0.5 * (1 + tanh(40 * (V(b0, vss) - vbit)));
    s1 = 0.5 * (1 + tanh(40 * (V(b1, vss) - vbit)));
    c = s0 + 2 * s1;
    f = 1 / sqrt(a0 + a1 * c + a2 * (v - 0.5) + a3 * (v - 0.5) * (v - 0.5));
    run = ($abstime > 0) ? 1.0 : 0.0;
    I(x) <+ 1e-9 * ddt(V(x)) - run * (f - fnom) * 1e-9 + (1 - run) * V(x);
    ph = fnom * $abstime + V(x);
    I(vdd, vss) <+ idd * V(vdd, vss) / vdd_nom;
    I(iref, vss) <+ V(iref, vss) / riref;
    V(out0, vss) <+ vcm + amp * cos(2 * `M_PI * ph);
    V(out1, vss) <+ vcm + amp * cos(2 * `M_PI * ph - lag1 * `M_PI / 180);
    V(out2, vss) <+ vcm + amp * cos(2 * `M_PI * ph - lag2 * `M_PI / 180);
    V(out3, vss) <+ vcm + amp * cos(2 * `M_PI * ph - lag3 * `M_PI / 180);
    V(out4, vss) <+ vcm + amp * cos(2 * `M_PI * ph - lag4 * `M_PI / 180);
    V(out5, vss) <+ vcm + amp * cos(2 * `M_PI * ph - lag5 * `M_PI / 180);
    V(out6, vss) <+ vcm + amp * cos(2 * `M_PI * ph - lag6 * `M_PI / 180);
    V(out7, vss) <+ vcm + amp * cos(2 * `M_PI * ph - lag7 * `M_PI / 180);
  end
endmodule
