// ikamix_mixer: the single-balanced mixer as a behavioural model: the RF input times a tanh of the LO.
// Parameters come from the mixer's own runs at one corner (the model bench, cdflow.model):
//   RF input   Zin = rin + j*xin at f0 (series R and an L or a C), from the S11 of the transconductor
//              with its switching pair (the composite-device deck)
//   LO inputs  each through clo (the LO coupling capacitor) into rlo to ground (the switch-base
//              termination): vsw = V(bp) - V(bn) is the switching pair's differential drive
//   product    vif = am * y(v) * tanh(vsw / vk), split +-1/2 onto ifp and ifn, v the RF port voltage,
//              vk = 2*VT (a bipolar pair), am and a3 fitted so that the model's mixer with the IF
//              buffer gives the transistors' conversion gain and IM3 (the mixer-with-buffer run)
//   cubic      y(v) = v + a3*v^3, held at its peak beyond vpk = sqrt(-1/(3*a3)) when a3 < 0
//   IF output  each side behind Zif = rif + j*xif at fif, from the mixer's IF port impedance
//   noise      en, input-referred at the RF port, from the SSB noise factor: en^2 = (F - 1)*4*k*T0*50
// Continuous-time only (OpenVAF): no cross, timer, transition, idt or absdelay.
`include "constants.vams"
`include "disciplines.vams"

module ikamix_mixer(rf, lop, lon, ifp, ifn, gnd);
  inout rf, lop, lon, ifp, ifn, gnd;
  electrical rf, lop, lon, ifp, ifn, gnd;
  electrical ni, n1, bp, bn, tp, tn, p3, n3;

  parameter real f0  = 26e9 from (0:inf);
  parameter real rin = 50   from (0:inf);
  parameter real xin = 0;
  parameter real rlo = 69   from (0:inf);
  parameter real clo = 0.3e-12 from (0:inf);
  parameter real vk  = 0.0517 from (0:inf);
  parameter real am  = 1    from [0:inf);
  parameter real a3  = 0;
  parameter real fif = 4e9  from (0:inf);
  parameter real rif = 50   from (0:inf);
  parameter real xif = 0;
  parameter real en  = 0    from [0:inf);

  real w, wi, lin, cin, lif, cif, v, y, vpk, vout;

  analog begin
    w  = 2 * `M_PI * f0;
    wi = 2 * `M_PI * fif;
    // a reactance is an inductor (x >= 0) or a capacitor (x < 0)
    lin = (xin >= 0) ? xin / w : 0;
    cin = (xin <  0) ? -1 / (w * xin) : 0;
    lif = (xif >= 0) ? xif / wi : 0;
    cif = (xif <  0) ? -1 / (wi * xif) : 0;

    // a 1 Tohm leak at each port keeps a port between two capacitors defined at DC
    I(rf, gnd)  <+ 1e-12 * V(rf, gnd);
    I(ifp, gnd) <+ 1e-12 * V(ifp, gnd);
    I(ifn, gnd) <+ 1e-12 * V(ifn, gnd);

    // RF input: noise source, then Zin to ground
    V(rf, ni)  <+ white_noise(en * en, "en");
    I(ni, n1)  <+ V(ni, n1) / rin;
    if (xin >= 0) V(n1, gnd) <+ lin * ddt(I(n1, gnd));
    else          I(n1, gnd) <+ cin * ddt(V(n1, gnd));

    // LO inputs: coupling capacitor, then the base termination
    I(lop, bp) <+ clo * ddt(V(lop, bp));
    I(bp, gnd) <+ V(bp, gnd) / rlo;
    I(lon, bn) <+ clo * ddt(V(lon, bn));
    I(bn, gnd) <+ V(bn, gnd) / rlo;

    // the RF port voltage with its cubic term, commutated by the switching pair
    v = V(ni, gnd);
    if (a3 < 0) begin
      vpk = sqrt(-1 / (3 * a3));
      if (v > vpk)       y = 2 * vpk / 3;
      else if (v < -vpk) y = -2 * vpk / 3;
      else               y = v + a3 * v * v * v;
    end else
      y = v + a3 * v * v * v;
    vout = am * y * tanh(V(bp, bn) / vk);

    // IF outputs: +-1/2 of it behind Zif on each side
    V(tp, gnd) <+  vout / 2;
    V(tn, gnd) <+ -vout / 2;
    I(tp, p3)  <+ V(tp, p3) / rif;
    I(tn, n3)  <+ V(tn, n3) / rif;
    if (xif >= 0) begin
      V(p3, ifp) <+ lif * ddt(I(p3, ifp));
      V(n3, ifn) <+ lif * ddt(I(n3, ifn));
    end else begin
      I(p3, ifp) <+ cif * ddt(V(p3, ifp));
      I(n3, ifn) <+ cif * ddt(V(n3, ifn));
    end
  end
endmodule
