// ikamix_mixer: single-balanced mixer
`include "constants.vams"
`include "disciplines.vams"

module ikamix_mixer(rf, lop, lon, ifp, ifn, vss);
  inout rf, lop, lon, ifp, ifn, vss;
  electrical rf, lop, lon, ifp, ifn, vss;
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
    I(rf, vss)  <+ 1e-12 * V(rf, vss);
    I(ifp, vss) <+ 1e-12 * V(ifp, vss);
    I(ifn, vss) <+ 1e-12 * V(ifn, vss);

    // RF input: noise source, then Zin to ground
    V(rf, ni)  <+ white_noise(en * en, "en");
    I(ni, n1)  <+ V(ni, n1) / rin;
    if (xin >= 0) V(n1, vss) <+ lin * ddt(I(n1, vss));
    else          I(n1, vss) <+ cin * ddt(V(n1, vss));

    // LO inputs: coupling capacitor, then the base termination
    I(lop, bp) <+ clo * ddt(V(lop, bp));
    I(bp, vss) <+ V(bp, vss) / rlo;
    I(lon, bn) <+ clo * ddt(V(lon, bn));
    I(bn, vss) <+ V(bn, vss) / rlo;

    // the RF port voltage with its cubic term, commutated by the switching pair
    // With a square LO the open IF voltage is am*v*2/pi, so am = gm*|Zt_dd|/2 of the transistors.
    v = V(ni, vss);
    if (a3 < 0) begin
      vpk = sqrt(-1 / (3 * a3));
      if (v > vpk)       y = 2 * vpk / 3;
      else if (v < -vpk) y = -2 * vpk / 3;
      else               y = v + a3 * v * v * v;
    end else
      y = v + a3 * v * v * v;
    vout = am * y * tanh(V(bp, bn) / vk);

    // IF outputs: +-1/2 of it behind Zif on each side
    V(tp, vss) <+  vout / 2;
    V(tn, vss) <+ -vout / 2;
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
