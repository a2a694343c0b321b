// Steady-state model of the Dickson pump with its clamp.
//
// VOUT follows the output equation of "Fully-Integrated 86 mV - 1 V Step-up Converter"
// (section III, equation 12), summed diode by diode: each diode adds
// n UT ln(I0(m Vp' / (n UT)) / (1 + I / Isat)), where m is 1 for a diode with a DC
// terminal (the first active one and the output diode) and 2 for the others. Each
// diode has its own Isat and n from its source-bulk voltage, which is its upper node.
// Two terms that the paper's large capacitors leave out are added: the ripple loss
// I / (f C) of every active stage, and the clock's attenuation C / (C + Cp) by the
// top-plate parasitics. The clamp is an exponential I-V in parallel with the output, so
// the pump delivers the load's current and the clamp's.
`include "disciplines.vams"
`include "constants.vams"

module rigstart_pump(vout, vss, sense);
  inout vout, vss;
  output sense;
  electrical vout, vss, sense;
  branch (vout, vss) pump;

  // drive
  parameter real vin = 0.2 from [0:inf);
  parameter real vp = 0.5 from [0:inf);
  parameter real freq = 2e6 from (0:inf);
  parameter integer stages = 13 from [1:13];

  // flying capacitor and top-plate parasitic
  parameter real cfly = 10e-12 from (0:inf);
  parameter real cpar = 0.5e-12 from [0:inf);

  // diode widths in um, node 1 to VOUT
  parameter real w1 = 4;
  parameter real w2 = 6;
  parameter real w3 = 9;
  parameter real w4 = 14;
  parameter real w5 = 20;
  parameter real w6 = 30;
  parameter real w7 = 45;
  parameter real w8 = 65;
  parameter real w9 = 90;
  parameter real w10 = 100;
  parameter real w11 = 100;
  parameter real w12 = 100;
  parameter real w13 = 100;
  parameter real w14 = 100;

  // Isat per um and slope factor against the body term s = sqrt(phi + vsb) - sqrt(phi)
  parameter real phi = 0.8 from (0:inf);
  parameter real lnisat0 = -16;
  parameter real lnisat1 = -5;
  parameter real lnisat2 = 0;
  parameter real slope0 = 1.1;
  parameter real slope1 = 0;
  parameter real slope2 = 0.3 from (0:inf);
  parameter real lngzero0 = -16;
  parameter real lngzero1 = -5;
  parameter real lngzero2 = 0;

  // clamp: 1 uA at vclamp, one e-fold of current per vfold; clamp = 0 takes it off
  parameter integer clamp = 1 from [0:1];
  parameter real vclamp = 1.8;
  parameter real vfold = 0.03 from (0:inf);

  // the VOUT blocks' own current against VOUT, piecewise linear through four points and
  // held above the last (the FSM core as measured at the corner, and the other blocks)
  parameter real own_v1 = 0.9;
  parameter real own_v2 = 1.4;
  parameter real own_v3 = 1.95;
  parameter real own_i0 = 0 from [0:inf);
  parameter real own_i1 = 0 from [0:inf);
  parameter real own_i2 = 0 from [0:inf);
  parameter real own_i3 = 0 from [0:inf);

  // comparator offset at its input and the sampler's ratio, for the sensed VOUT
  parameter real offset = 0;
  parameter real ratio = 0.5 from (0:inf);

  real ut, omega, load, current, low, high, vout_trial, level, node, body, isat, slope, drive, width, conductance, leak, swing_upper, swing_lower;
  integer k, first, pass, step;

  analog function real diode_width;
    input k;
    integer k;
    begin
      case (k)
        1: diode_width = w1;
        2: diode_width = w2;
        3: diode_width = w3;
        4: diode_width = w4;
        5: diode_width = w5;
        6: diode_width = w6;
        7: diode_width = w7;
        8: diode_width = w8;
        9: diode_width = w9;
        10: diode_width = w10;
        11: diode_width = w11;
        12: diode_width = w12;
        13: diode_width = w13;
        default: diode_width = w14;
      endcase
    end
  endfunction

  // ln I0(x) for x >= 0, polynomial swing_lower 3.75 and asymptotic swing_upper
  analog function real own_current;
    input v;
    real v;
    begin
      if (v <= 0.0)
        own_current = own_i0;
      else if (v < own_v1)
        own_current = own_i0 + (own_i1 - own_i0) * v / own_v1;
      else if (v < own_v2)
        own_current = own_i1 + (own_i2 - own_i1) * (v - own_v1) / (own_v2 - own_v1);
      else if (v < own_v3)
        own_current = own_i2 + (own_i3 - own_i2) * (v - own_v2) / (own_v3 - own_v2);
      else
        own_current = own_i3;
    end
  endfunction

  analog function real ln_bessel_i0;
    input x;
    real x, t, poly;
    begin
      if (x < 3.75) begin
        t = (x / 3.75) * (x / 3.75);
        poly = 1.0 + t * (3.5156229 + t * (3.0899424 + t * (1.2067492 + t * (0.2659732
               + t * (0.0360768 + t * 0.0045813)))));
        ln_bessel_i0 = ln(poly);
      end else begin
        t = 3.75 / x;
        poly = 0.39894228 + t * (0.01328592 + t * (0.00225319 + t * (-0.00157565
               + t * (0.00916281 + t * (-0.02057706 + t * (0.02635537 + t * (-0.01647633
               + t * 0.00392377)))))));
        ln_bessel_i0 = x - 0.5 * ln(x) + ln(poly);
      end
    end
  endfunction

  analog begin
    ut = $vt;
    omega = 2 * `M_PI * freq;
    load = max(-I(pump), 0.0);
    first = 14 - stages;

    // VOUT where the pump's output equation meets the load, the blocks' own current and the clamp's,
    // found by bisection, since the clamp's steep I-V stalls Newton's method on the pair
    low = -10.0;
    high = 10.0 * (1 + stages);
    for (step = 0; step < 60; step = step + 1) begin
      vout_trial = 0.5 * (low + high);
      current = load + own_current(vout_trial) + clamp * 1e-6 * exp(min((vout_trial - vclamp) / vfold, 80.0));
      level = vin;
      swing_lower = 0.0;

      // diodes from the first active one up to the output diode
      for (k = first; k <= 14; k = k + 1) begin
        width = diode_width(k);

        // the upper node sets the body term, so take it from the last estimate, starting
        // from a full clock swing above the lower node as a pumping stage reaches it
        node = level + 2 * vp;
        for (pass = 0; pass < 3; pass = pass + 1) begin
          body = sqrt(phi + max(node, 0.0)) - sqrt(phi);
          isat = width * exp(lnisat0 + lnisat1 * body + lnisat2 * body * body);
          slope = slope0 + slope1 * exp(-body / slope2);
          conductance = width * exp(lngzero0 + lngzero1 * (sqrt(phi + max(level, 0.0)) - sqrt(phi))
                        + lngzero2 * pow(sqrt(phi + max(level, 0.0)) - sqrt(phi), 2));

          // swing of the upper node: the clock through C against Cp and the zero-bias
          // conductance of the diodes on either side
          if (k < 14) begin
            leak = conductance + diode_width(k + 1) * exp(lngzero0 + lngzero1 * body
                   + lngzero2 * body * body);
            swing_upper = vp * cfly / sqrt(pow(cfly + cpar, 2) + pow(leak / omega, 2));
          end else
            swing_upper = 0.0;

          drive = (swing_lower + swing_upper) / (slope * ut);
          node = level + slope * ut * (ln_bessel_i0(drive) - ln(1.0 + current / isat));
          if (k < 14)
            node = node - current / (freq * cfly);

          // a stage whose swing cannot carry the current conducts it as a plain diode
          node = max(node, level - slope * ut * ln(1.0 + current / isat));
        end
        level = node;
        swing_lower = swing_upper;
      end

      if (level > vout_trial)
        low = vout_trial;
      else
        high = vout_trial;
    end

    V(pump) <+ 0.5 * (low + high);
    V(sense, vss) <+ V(vout, vss) + offset / ratio;
  end
endmodule
