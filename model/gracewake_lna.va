// gracewake_lna behavioural model: a two-port around 5.5 GHz in every gain mode and power setting
`include "disciplines.vams"
`include "constants.vams"

// parameter of the selected gain mode and power setting
`define MIX(high, low, high_lp, low_lp) \
  ((1 - lp) * ((high) + lg * ((low) - (high))) + lp * ((high_lp) + lg * ((low_lp) - (high_lp))))

module gracewake_lna_model(RFIN, RFOUT, EN, LG, LP, IREF, VDD, VSS);
  inout RFIN, RFOUT, EN, LG, LP, IREF, VDD, VSS;
  electrical RFIN, RFOUT, EN, LG, LP, IREF, VDD, VSS;
  electrical gate, drain, wake;

  branch (RFIN, gate) input_branch;
  branch (drain, VSS) drain_coil;

  parameter real f0 = 5.5e9 from (0:inf);
  parameter real vswitch = 0.02 from (0:inf);

  // input: series R and L into the gate node, and C from the gate to VSS
  parameter real r_in_hg = 42 from (0:inf);
  parameter real r_in_lg = 41 from (0:inf);
  parameter real r_in_hg_lp = 30 from (0:inf);
  parameter real r_in_lg_lp = 30 from (0:inf);
  parameter real l_in_hg = 3.7e-9 from [0:inf);
  parameter real l_in_lg = 3.5e-9 from [0:inf);
  parameter real l_in_hg_lp = 3.7e-9 from [0:inf);
  parameter real l_in_lg_lp = 3.5e-9 from [0:inf);
  parameter real c_in_hg = 0.22e-12 from (0:inf);
  parameter real c_in_lg = 0.23e-12 from (0:inf);
  parameter real c_in_hg_lp = 0.22e-12 from (0:inf);
  parameter real c_in_lg_lp = 0.23e-12 from (0:inf);

  // transadmittances at f0: forward from the gate into the drain (its cubic term a3
  // relative to the linear one, 1/V^2) and reverse from the drain into the gate
  parameter real gm_re_hg = 30e-3;
  parameter real gm_re_lg = 8e-3;
  parameter real gm_re_hg_lp = 24e-3;
  parameter real gm_re_lg_lp = 6.4e-3;
  parameter real gm_im_hg = -14e-3;
  parameter real gm_im_lg = -3e-3;
  parameter real gm_im_hg_lp = -11e-3;
  parameter real gm_im_lg_lp = -2.4e-3;
  parameter real a3_hg = 0;
  parameter real a3_lg = 0;
  parameter real a3_hg_lp = 0;
  parameter real a3_lg_lp = 0;
  parameter real yr_re_hg = 0;
  parameter real yr_re_lg = 0;
  parameter real yr_re_hg_lp = 0;
  parameter real yr_re_lg_lp = 0;
  parameter real yr_im_hg = 0;
  parameter real yr_im_lg = 0;
  parameter real yr_im_hg_lp = 0;
  parameter real yr_im_lg_lp = 0;

  // output: a parallel R, L and C at the drain, and a series C to RFOUT
  parameter real r_d_hg = 390 from (0:inf);
  parameter real r_d_lg = 375 from (0:inf);
  parameter real r_d_hg_lp = 390 from (0:inf);
  parameter real r_d_lg_lp = 375 from (0:inf);
  parameter real l_d_hg = 2.2e-9 from (0:inf);
  parameter real l_d_lg = 2.8e-9 from (0:inf);
  parameter real l_d_hg_lp = 2.2e-9 from (0:inf);
  parameter real l_d_lg_lp = 2.8e-9 from (0:inf);
  parameter real c_d_hg = 0.18e-12 from [0:inf);
  parameter real c_d_lg = 0.1e-12 from [0:inf);
  parameter real c_d_hg_lp = 0.18e-12 from [0:inf);
  parameter real c_d_lg_lp = 0.1e-12 from [0:inf);
  parameter real c_out_hg = 0.26e-12 from (0:inf);
  parameter real c_out_lg = 0.24e-12 from (0:inf);
  parameter real c_out_hg_lp = 0.26e-12 from (0:inf);
  parameter real c_out_lg_lp = 0.24e-12 from (0:inf);

  // input noise current density, A^2/Hz
  parameter real noise_in_hg = 0 from [0:inf);
  parameter real noise_in_lg = 0 from [0:inf);
  parameter real noise_in_hg_lp = 0 from [0:inf);
  parameter real noise_in_lg_lp = 0 from [0:inf);

  // wake-up, supply and reference
  parameter real tau_hg = 20e-9 from (0:inf);
  parameter real tau_lg = 20e-9 from (0:inf);
  parameter real tau_hg_lp = 20e-9 from (0:inf);
  parameter real tau_lg_lp = 20e-9 from (0:inf);
  parameter real idd_on_hg = 8e-3 from [0:inf);
  parameter real idd_on_lg = 8e-3 from [0:inf);
  parameter real idd_on_hg_lp = 4.8e-3 from [0:inf);
  parameter real idd_on_lg_lp = 4.8e-3 from [0:inf);
  parameter real idd_off_hg = 1e-7 from [0:inf);
  parameter real idd_off_lg = 1e-7 from [0:inf);
  parameter real idd_off_hg_lp = 1e-7 from [0:inf);
  parameter real idd_off_lg_lp = 1e-7 from [0:inf);
  parameter real r_ref_hg = 7e3 from (0:inf);
  parameter real r_ref_lg = 7e3 from (0:inf);
  parameter real r_ref_hg_lp = 3.5e3 from (0:inf);
  parameter real r_ref_lg_lp = 3.5e3 from (0:inf);

  real omega0, lg, lp, enable, vgs, vds, drive;
  real a3, c_d, c_in, c_out, gm_im, gm_re, idd_off, idd_on, l_d, l_in, noise_in;
  real r_d, r_in, r_ref, tau, yr_im, yr_re;

  analog begin
    omega0 = 2 * `M_PI * f0;

    // mode, power setting and enable, as smooth steps at half supply
    lg = 0.5 * (1 + tanh((V(LG, VSS) - 0.5 * V(VDD, VSS)) / vswitch));
    lp = 0.5 * (1 + tanh((V(LP, VSS) - 0.5 * V(VDD, VSS)) / vswitch));
    // An LP change while enabled takes effect at once. The transistors settle through
    // the one-shot's boost instead, which the wake state does not follow.
    enable = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * V(VDD, VSS)) / vswitch));

    // parameters of the selected mode and power setting
    a3 = `MIX(a3_hg, a3_lg, a3_hg_lp, a3_lg_lp);
    c_d = `MIX(c_d_hg, c_d_lg, c_d_hg_lp, c_d_lg_lp);
    c_in = `MIX(c_in_hg, c_in_lg, c_in_hg_lp, c_in_lg_lp);
    c_out = `MIX(c_out_hg, c_out_lg, c_out_hg_lp, c_out_lg_lp);
    gm_im = `MIX(gm_im_hg, gm_im_lg, gm_im_hg_lp, gm_im_lg_lp);
    gm_re = `MIX(gm_re_hg, gm_re_lg, gm_re_hg_lp, gm_re_lg_lp);
    idd_off = `MIX(idd_off_hg, idd_off_lg, idd_off_hg_lp, idd_off_lg_lp);
    idd_on = `MIX(idd_on_hg, idd_on_lg, idd_on_hg_lp, idd_on_lg_lp);
    l_d = `MIX(l_d_hg, l_d_lg, l_d_hg_lp, l_d_lg_lp);
    l_in = `MIX(l_in_hg, l_in_lg, l_in_hg_lp, l_in_lg_lp);
    noise_in = `MIX(noise_in_hg, noise_in_lg, noise_in_hg_lp, noise_in_lg_lp);
    r_d = `MIX(r_d_hg, r_d_lg, r_d_hg_lp, r_d_lg_lp);
    r_in = `MIX(r_in_hg, r_in_lg, r_in_hg_lp, r_in_lg_lp);
    r_ref = `MIX(r_ref_hg, r_ref_lg, r_ref_hg_lp, r_ref_lg_lp);
    tau = `MIX(tau_hg, tau_lg, tau_hg_lp, tau_lg_lp);
    yr_im = `MIX(yr_im_hg, yr_im_lg, yr_im_hg_lp, yr_im_lg_lp);
    yr_re = `MIX(yr_re_hg, yr_re_lg, yr_re_hg_lp, yr_re_lg_lp);

    // wake state: first order towards enable
    I(wake) <+ tau * ddt(V(wake)) + V(wake) - enable;

    // input
    V(input_branch) <+ r_in * I(input_branch) + l_in * ddt(I(input_branch));
    I(gate, VSS) <+ c_in * ddt(V(gate, VSS));
    I(RFIN, VSS) <+ white_noise(noise_in, "input");

    // reverse
    vds = V(drain, VSS);
    I(gate, VSS) <+ yr_re * vds + yr_im / omega0 * ddt(vds);

    // forward: gm (v + a3 v^3) of the gate voltage, scaled by the wake state
    vgs = V(gate, VSS);
    drive = V(wake) * (vgs + a3 * vgs * vgs * vgs);
    I(drain, VSS) <+ gm_re * drive + gm_im / omega0 * ddt(drive);

    // output
    I(drain, VSS) <+ vds / r_d + c_d * ddt(vds);
    V(drain_coil) <+ l_d * ddt(I(drain_coil));
    I(drain, RFOUT) <+ c_out * ddt(V(drain, RFOUT));

    // supply and reference pins
    // IREF follows enable, not the wake state, because the pin's switch closes with EN.
    // In power-down the pin draws nothing and the reference alone sets its voltage.
    I(VDD, VSS) <+ idd_off + V(wake) * (idd_on - idd_off);
    I(IREF, VSS) <+ enable * V(IREF, VSS) / r_ref;
  end
endmodule
