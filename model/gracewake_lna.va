// gracewake_lna behavioural model: a narrow-band two-port at f0 in both gain modes
`include "disciplines.vams"
`include "constants.vams"

// parameter of the selected gain mode
`define MIX(high, low) ((high) + lg * ((low) - (high)))

module gracewake_lna_model(RFIN, RFOUT, EN, LG, IREF, VDD, VSS);
  inout RFIN, RFOUT, EN, LG, IREF, VDD, VSS;
  electrical RFIN, RFOUT, EN, LG, IREF, VDD, VSS;
  electrical gate, drain, wake;

  branch (RFIN, gate) input_branch;
  branch (RFOUT, drain) output_branch;

  parameter real f0 = 5.5e9 from (0:inf);
  parameter real vswitch = 0.02 from (0:inf);

  // input: series R, L and C, with the drive taken across C
  parameter real r_in_hg = 40 from (0:inf);
  parameter real r_in_lg = 40 from (0:inf);
  parameter real l_in_hg = 3.5e-9 from [0:inf);
  parameter real l_in_lg = 3.5e-9 from [0:inf);
  parameter real c_in_hg = 0.25e-12 from (0:inf);
  parameter real c_in_lg = 0.25e-12 from (0:inf);

  // forward voltage gain at f0 (a1) and its cubic term (a3 relative to a1, 1/V^2)
  parameter real av_re_hg = 3;
  parameter real av_re_lg = 0.7;
  parameter real av_im_hg = 0;
  parameter real av_im_lg = 0;
  parameter real a3_hg = 0;
  parameter real a3_lg = 0;

  // reverse transadmittance at f0
  parameter real y12_re_hg = 0;
  parameter real y12_re_lg = 0;
  parameter real y12_im_hg = 0;
  parameter real y12_im_lg = 0;

  // output: series R, L and C
  parameter real r_out_hg = 45 from (0:inf);
  parameter real r_out_lg = 45 from (0:inf);
  parameter real l_out_hg = 5e-9 from [0:inf);
  parameter real l_out_lg = 5e-9 from [0:inf);
  parameter real c_out_hg = 0.15e-12 from (0:inf);
  parameter real c_out_lg = 0.15e-12 from (0:inf);

  // input noise current density, A^2/Hz
  parameter real noise_in_hg = 0 from [0:inf);
  parameter real noise_in_lg = 0 from [0:inf);

  // wake-up, supply and reference
  parameter real tau_hg = 20e-9 from (0:inf);
  parameter real tau_lg = 20e-9 from (0:inf);
  parameter real idd_on_hg = 8e-3 from [0:inf);
  parameter real idd_on_lg = 8e-3 from [0:inf);
  parameter real idd_off_hg = 1e-7 from [0:inf);
  parameter real idd_off_lg = 1e-7 from [0:inf);
  parameter real r_ref_hg = 7e3 from (0:inf);
  parameter real r_ref_lg = 7e3 from (0:inf);

  real omega0, lg, enable, vgs, drive;
  real a3, av_im, av_re, c_in, c_out, idd_off, idd_on, l_in, l_out, noise_in, r_in, r_out, r_ref, tau, y12_im, y12_re;

  analog begin
    omega0 = 2 * `M_PI * f0;

    // mode and enable, as smooth steps at half supply
    lg = 0.5 * (1 + tanh((V(LG, VSS) - 0.5 * V(VDD, VSS)) / vswitch));
    enable = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * V(VDD, VSS)) / vswitch));

    // parameters of the selected mode
    a3 = `MIX(a3_hg, a3_lg);
    av_im = `MIX(av_im_hg, av_im_lg);
    av_re = `MIX(av_re_hg, av_re_lg);
    c_in = `MIX(c_in_hg, c_in_lg);
    c_out = `MIX(c_out_hg, c_out_lg);
    idd_off = `MIX(idd_off_hg, idd_off_lg);
    idd_on = `MIX(idd_on_hg, idd_on_lg);
    l_in = `MIX(l_in_hg, l_in_lg);
    l_out = `MIX(l_out_hg, l_out_lg);
    noise_in = `MIX(noise_in_hg, noise_in_lg);
    r_in = `MIX(r_in_hg, r_in_lg);
    r_out = `MIX(r_out_hg, r_out_lg);
    r_ref = `MIX(r_ref_hg, r_ref_lg);
    tau = `MIX(tau_hg, tau_lg);
    y12_im = `MIX(y12_im_hg, y12_im_lg);
    y12_re = `MIX(y12_re_hg, y12_re_lg);

    // wake state: first order towards enable
    I(wake) <+ tau * ddt(V(wake)) + V(wake) - enable;

    // input admittance
    V(input_branch) <+ r_in * I(input_branch) + l_in * ddt(I(input_branch));
    I(gate, VSS) <+ c_in * ddt(V(gate, VSS));
    I(RFIN, VSS) <+ white_noise(noise_in, "input");

    // forward: av (v + a3 v^3) across the input capacitor, scaled by the wake state,
    // drives the output from behind the output impedance
    vgs = V(gate, VSS);
    drive = V(wake) * (vgs + a3 * vgs * vgs * vgs);

    // reverse transadmittance
    I(RFIN, VSS) <+ y12_re * V(RFOUT, VSS) + y12_im / omega0 * ddt(V(RFOUT, VSS));

    // output admittance and the forward source in series
    V(output_branch) <+ r_out * I(output_branch) + l_out * ddt(I(output_branch))
                        - (av_re * drive + av_im / omega0 * ddt(drive));
    I(drain, VSS) <+ c_out * ddt(V(drain, VSS));

    // supply and reference pins
    I(VDD, VSS) <+ idd_off + V(wake) * (idd_on - idd_off);
    I(IREF, VSS) <+ V(IREF, VSS) / r_ref;
  end
endmodule
