// Bench accelerometer: proof mass between two parallel-plate electrodes

`include "constants.vams"
`include "disciplines.vams"

// x is positive towards en; positive acceleration pushes the mass that way.
// The mechanical states are brought out as nodes so that .ic can start the mass anywhere:
// v(x) is displacement in nm, v(v) is velocity in mm/s, v(acc) is acceleration in g.
// Each state node needs a 1 F capacitor to ground outside this module (bench/sensor.inc). With ddt() on
// the state inside the module, ngspice 45 starts the transient from a charge that ignores .ic.
module mems_sensor(ep, en, pm, acc, x, v);
  inout ep, en, pm, x, v;
  input acc;
  electrical ep, en, pm, acc, x, v;

  parameter real gap = 2.0e-6 from (0:inf);
  parameter real c0 = 2.5e-12 from (0:inf);
  parameter real cfixed = 0.5e-12 from [0:inf);
  parameter real mass = 33.2e-9 from (0:inf);
  parameter real spring = 11.8 from (0:inf);
  parameter real damping = 1.25e-3 from (0:inf);
  parameter real gap_asymmetry = 0.0 from (-0.5:0.5);
  parameter real c_mismatch = 0.0 from (-0.5:0.5);

  real gravity, pos, vel, gap_p, gap_n, c0_p, c0_n, cap_p, cap_n, pull_p, pull_n, total;

  analog begin
    gravity = 9.80665;
    pos = V(x) * 1e-9;
    vel = V(v) * 1e-3;

    // asymmetry moves the rest position: ep gap grows, en gap shrinks
    gap_p = gap * (1 + gap_asymmetry);
    gap_n = gap * (1 - gap_asymmetry);
    c0_p = c0 * (1 + 0.5 * c_mismatch) * gap / gap_p;
    c0_n = c0 * (1 - 0.5 * c_mismatch) * gap / gap_n;

    // electrode capacitances to the mass
    cap_p = c0_p * gap_p / (gap_p + pos) + cfixed;
    cap_n = c0_n * gap_n / (gap_n - pos) + cfixed;
    I(ep, pm) <+ ddt(cap_p * V(ep, pm));
    I(en, pm) <+ ddt(cap_n * V(en, pm));

    // electrostatic pull of each electrode, from its actual voltage
    pull_p = -0.5 * V(ep, pm) * V(ep, pm) * c0_p * gap_p / ((gap_p + pos) * (gap_p + pos));
    pull_n = 0.5 * V(en, pm) * V(en, pm) * c0_n * gap_n / ((gap_n - pos) * (gap_n - pos));
    total = pull_p + pull_n + mass * gravity * V(acc) - spring * pos - damping * vel;

    // state equations: these currents charge the external 1 F state capacitors
    I(x) <+ -V(v) * 1e6;
    I(v) <+ -total / mass * 1e3;

    // Brownian force of the damping, for .noise only
    I(v) <+ white_noise(4 * `P_K * $temperature * damping * 1e6 / (mass * mass), "brownian");
  end
endmodule
