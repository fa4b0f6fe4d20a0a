// ikamix_ifbuf: differential emitter-follower IF buffer
`include "constants.vams"
`include "disciplines.vams"

module ikamix_ifbuf(inp, inn, outp, outn, vss);
  inout inp, inn, outp, outn, vss;
  electrical inp, inn, outp, outn, vss;
  electrical ni, tp, tn, jp, jn;

  parameter real fif   = 4e9  from (0:inf);
  parameter real rin   = 1e3  from (0:inf);
  parameter real cin   = 0    from [0:inf);
  parameter real ab    = 1    from [0:inf);
  parameter real a3    = 0;
  parameter real rout  = 10   from (0:inf);
  parameter real isink = 4e-3 from (0:inf);
  parameter real vt    = 0.025852 from (0:inf);
  parameter real en    = 0    from [0:inf);

  real v, y, vpk, rj, rex, xp, xn;

  analog begin
    // inputs: noise source in the p side, each side rin || cin to ground
    V(inp, ni)  <+ white_noise(en * en, "en");
    I(ni, vss)  <+ V(ni, vss) / rin + cin * ddt(V(ni, vss));
    I(inn, vss) <+ V(inn, vss) / rin + cin * ddt(V(inn, vss));

    // gain with its cubic term, held at the cubic's peak
    v = V(ni, inn);
    if (a3 < 0) begin
      vpk = sqrt(-1 / (3 * a3));
      if (v > vpk)       y = 2 * vpk / 3;
      else if (v < -vpk) y = -2 * vpk / 3;
      else               y = v + a3 * v * v * v;
    end else
      y = v + a3 * v * v * v;

    // outputs: +-1/2 of ab*y on each side, behind rout
    // Each side's rout is an emitter resistance in series with the follower's junction, biased at
    // its sink current: I = isink*(exp(V/vt) - 1) never falls below -isink, so a follower pulls
    // its output down by at most its sink current.  The exponential turns linear above 20 vt to
    // keep Newton steps finite.
    rj  = vt / isink;
    rex = (rout > 1.01 * rj) ? rout - rj : 0.01 * rj;
    V(tp, vss) <+  ab * y / 2;
    V(tn, vss) <+ -ab * y / 2;
    I(tp, jp) <+ V(tp, jp) / rex;
    I(tn, jn) <+ V(tn, jn) / rex;
    xp = V(jp, outp) / vt;
    xn = V(jn, outn) / vt;
    if (xp < 20) I(jp, outp) <+ isink * (exp(xp) - 1);
    else         I(jp, outp) <+ isink * (exp(20) * (1 + xp - 20) - 1);
    if (xn < 20) I(jn, outn) <+ isink * (exp(xn) - 1);
    else         I(jn, outn) <+ isink * (exp(20) * (1 + xn - 20) - 1);
  end
endmodule
