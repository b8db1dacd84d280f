// lo8_vco_va -- BENCH MODEL (not a signed-off block): the eight-phase LO as a voltage-controlled
// phase source, fitted by vuoct8/pll_lock.py to the oscillator's measured tuning curve
// (reports/corners_short.json), with the PLL's divider as an ideal counter of that phase.
//
//   f(v)   = f0 + k1 (v - 0.5) + k2 (v - 0.5)^2, v = VTUNE clamped to [vmin, vmax]
//   phase  = fnom t + x,  dx/dt = f(v) - fnom   (cycles; x stays small, so the simulator keeps
//            its precision: the absolute phase of a 2.3 GHz source grows by 2.3e3 per us)
//   OUTk   = vcm + amp cos(2 pi phase - k pi/4)      (OUTk lags OUT0 by k x 45 deg)
//   DIV    = vdig/2 (1 + tanh(sharp sin(2 pi phase / ndiv)))   rising when phase crosses k ndiv
//   I(vtune) = ddt(Q(v)), Q = cv0 u + cv1 u^2 / 2 + cv2 u^3 / 3, u = V(vtune) - 0.5: the tuning
//            port's capacitance C(v) = cv0 + cv1 u + cv2 u^2 (eight MOS varactors, 13-19 pF),
//            fitted by vuoct8/pll_design.py to the ring's measured large-signal capacitance
//   X      = x (cycles; held at 0 in the operating point; for the bench to read the frequency error without resolving 2.3 GHz)
//
// Why the divider is inside: OpenVAF has no analog events (@cross, static state), so a counter
// of OUT0's edges cannot be written as a separate Verilog-A module; counting the model's own
// phase is the exact ideal /N. The OUT nodes carry no capacitance in the lock bench, so their
// 2.3 GHz waveform does not set the time step (the eight phases are there for benches that
// load them).
`include "constants.vams"
`include "disciplines.vams"

module lo8_vco_va(vtune, out0, out1, out2, out3, out4, out5, out6, out7, div, x);
  inout vtune, out0, out1, out2, out3, out4, out5, out6, out7, div, x;
  electrical vtune, out0, out1, out2, out3, out4, out5, out6, out7, div, x;
  parameter real f0 = 2.28e9;       // frequency at VTUNE 0.5 V
  parameter real k1 = 360e6;        // Hz/V
  parameter real k2 = 0.0;          // Hz/V^2
  parameter real fnom = 2.28e9;     // phase reference (the channel: N x fref)
  parameter real vmin = 0.0;
  parameter real vmax = 1.0;
  parameter real vcm = 1.0;
  parameter real amp = 0.5;
  parameter real vdig = 1.2;
  parameter real ndiv = 57;
  parameter real sharp = 100;
  parameter real x0 = 0.0;          // initial phase offset (cycles)
  parameter real cv0 = 0.0;         // tuning-port capacitance at 0.5 V (F)
  parameter real cv1 = 0.0;         // F/V
  parameter real cv2 = 0.0;         // F/V^2
  real v, f, ph, run, u;
  analog begin
    v = V(vtune);
    u = V(vtune) - 0.5;
    I(vtune) <+ ddt(cv0 * u + cv1 * u * u / 2 + cv2 * u * u * u / 3);
    if (v < vmin) v = vmin;
    if (v > vmax) v = vmax;
    f = f0 + k1 * (v - 0.5) + k2 * (v - 0.5) * (v - 0.5);
    // x (volts = cycles): 1 nF integrating (f - fnom) nA; held at 0 by 1 S in the operating
    // point (at t = 0), free afterwards
    run = ($abstime > 0) ? 1.0 : 0.0;
    I(x) <+ 1e-9 * ddt(V(x)) - run * (f - fnom) * 1e-9 + (1 - run) * V(x);
    ph = fnom * $abstime + V(x) + x0;
    V(out0) <+ vcm + amp * cos(2 * `M_PI * ph);
    V(out1) <+ vcm + amp * cos(2 * `M_PI * ph - 1 * `M_PI / 4);
    V(out2) <+ vcm + amp * cos(2 * `M_PI * ph - 2 * `M_PI / 4);
    V(out3) <+ vcm + amp * cos(2 * `M_PI * ph - 3 * `M_PI / 4);
    V(out4) <+ vcm + amp * cos(2 * `M_PI * ph - 4 * `M_PI / 4);
    V(out5) <+ vcm + amp * cos(2 * `M_PI * ph - 5 * `M_PI / 4);
    V(out6) <+ vcm + amp * cos(2 * `M_PI * ph - 6 * `M_PI / 4);
    V(out7) <+ vcm + amp * cos(2 * `M_PI * ph - 7 * `M_PI / 4);
    V(div) <+ vdig / 2 * (1 + tanh(sharp * sin(2 * `M_PI * ph / ndiv)));
  end
endmodule
