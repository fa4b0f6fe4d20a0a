// ikamix_lna: two-stage cascode LNA at one frequency
`include "constants.vams"
`include "disciplines.vams"

module ikamix_lna(inp, out, vss);
  inout inp, out, vss;
  electrical inp, out, vss;
  electrical ni, n1, nt, n3;

  parameter real f0   = 26e9 from (0:inf);
  parameter real rin  = 50   from (0:inf);
  parameter real xin  = 0;
  parameter real rout = 50   from (0:inf);
  parameter real xout = 0;
  parameter real av   = 5    from [0:inf);
  parameter real a3   = 0;
  parameter real en   = 0    from [0:inf);

  real w, lin, cin, lout, cout, v, y, vpk;

  analog begin
    w = 2 * `M_PI * f0;
    // a reactance at f0 is an inductor (x >= 0) or a capacitor (x < 0)
    lin  = (xin  >= 0) ? xin / w  : 0;
    cin  = (xin  <  0) ? -1 / (w * xin)  : 0;
    lout = (xout >= 0) ? xout / w : 0;
    cout = (xout <  0) ? -1 / (w * xout) : 0;

    // a 1 Tohm leak at each port keeps a port between two capacitors defined at DC
    I(inp, vss) <+ 1e-12 * V(inp, vss);
    I(out, vss) <+ 1e-12 * V(out, vss);

    // input: noise source, then Zin to ground
    V(inp, ni) <+ white_noise(en * en, "en");
    I(ni, n1)  <+ V(ni, n1) / rin;
    if (xin >= 0) V(n1, vss) <+ lin * ddt(I(n1, vss));
    else          I(n1, vss) <+ cin * ddt(V(n1, vss));

    // gain with the cubic term, saturated at the cubic's peak
    v = V(ni, vss);
    if (a3 < 0) begin
      vpk = sqrt(-1 / (3 * a3));
      if (v > vpk)       y = 2 * vpk / 3;
      else if (v < -vpk) y = -2 * vpk / 3;
      else               y = v + a3 * v * v * v;
    end else
      y = v + a3 * v * v * v;

    // output: Thevenin source behind Zout
    V(nt, vss) <+ av * y;
    I(nt, n3)  <+ V(nt, n3) / rout;
    if (xout >= 0) V(n3, out) <+ lout * ddt(I(n3, out));
    else           I(n3, out) <+ cout * ddt(V(n3, out));
  end
endmodule
