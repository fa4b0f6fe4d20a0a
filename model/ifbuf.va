// ikamix_ifbuf: the differential emitter-follower IF buffer as a behavioural model.
// Parameters come from the buffer's own runs at one corner (the model bench, cdflow.model):
//   input   each side rin || cin to ground, from the input admittance at fif
//   gain    vod = ab * y(vid), vid = V(inp, inn), split +-1/2 onto outp and outn, each side behind rout;
//           ab the open-circuit differential voltage gain from the buffer's AC run into 50 ohm a side
//   cubic   y(v) = v + a3*v^3 from the buffer's two-tone, held at its peak when a3 < 0
//   noise   en, input-referred differential noise voltage density, from the buffer's .noise
// Continuous-time only (OpenVAF): no cross, timer, transition, idt or absdelay.
`include "constants.vams"
`include "disciplines.vams"

module ikamix_ifbuf(inp, inn, outp, outn, gnd);
  inout inp, inn, outp, outn, gnd;
  electrical inp, inn, outp, outn, gnd;
  electrical ni, tp, tn;

  parameter real fif  = 4e9  from (0:inf);
  parameter real rin  = 1e3  from (0:inf);
  parameter real cin  = 0    from [0:inf);
  parameter real ab   = 1    from [0:inf);
  parameter real a3   = 0;
  parameter real rout = 10   from (0:inf);
  parameter real en   = 0    from [0:inf);

  real v, y, vpk;

  analog begin
    // inputs: noise source in the p side, each side rin || cin to ground
    V(inp, ni)  <+ white_noise(en * en, "en");
    I(ni, gnd)  <+ V(ni, gnd) / rin + cin * ddt(V(ni, gnd));
    I(inn, gnd) <+ V(inn, gnd) / rin + cin * ddt(V(inn, gnd));

    v = V(ni, inn);
    if (a3 < 0) begin
      vpk = sqrt(-1 / (3 * a3));
      if (v > vpk)       y = 2 * vpk / 3;
      else if (v < -vpk) y = -2 * vpk / 3;
      else               y = v + a3 * v * v * v;
    end else
      y = v + a3 * v * v * v;

    // outputs: +-1/2 of ab*y behind rout on each side
    V(tp, gnd) <+  ab * y / 2;
    V(tn, gnd) <+ -ab * y / 2;
    I(tp, outp) <+ V(tp, outp) / rout;
    I(tn, outn) <+ V(tn, outn) / rout;
  end
endmodule
