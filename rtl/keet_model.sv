// KEET loop model
`timescale 1ns / 1ps

module keet_model (
    input  logic enable,
    output logic ck
);

  localparam real Pi = 3.14159265358979;

  // hold and filter of keet_ota
  localparam real FilterOhm = 40e3;
  localparam real FilterF = 8e-12;
  localparam real SampleF = 2e-12;
  localparam real VctrlF = 0.5e-12;
  localparam real OutLowV = 0.15;
  localparam real OutHighV = 1.05;

  // bridge group delay 2Q/omega0 for Q = 1/3, in drive periods at f0
  localparam real BridgeDelay = 2.0 / 3.0 / (2.0 * Pi);

  // Keep the VCO above this floor, because a curve extended below its first point
  // could otherwise reach zero or a negative frequency.
  localparam real FloorHz = 1e3;

  // loop parameters, from the model bench at tt_1v20_27C (bench/keet_model_tt.params)
  real    f0_hz = 238430.0;
  real    detector_zero_hz = 237634.4;
  real    kd_a = 1.083212e-6;
  real    cint_f = 20e-12;
  real    vstart_v = 0.6;
  real    detector_noise_a_rthz = 3.58025e-12;
  real    integrator_noise_v_rthz = 60.1901e-9;
  integer seed = 1;
  bit     noise_on = 1'b0;

  // VCO curve, rising in vctrl
  real vco_vctrl_v[$] = '{0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0};
  real vco_fck_hz[$] = '{479.981e3, 611.2664e3, 756.1173e3, 908.5915e3, 1064.755e3, 1223.073e3,
                          1381.119e3, 1522.527e3};

  // loop state
  real out_v;
  real filtered_v;
  real hold_v;
  real vctrl_v;
  real detector_a;
  real fck_hz;
  real detector_noise_a = 0.0;
  real out_noise_v = 0.0;
  logic sample = 1'b0;
  logic transfer = 1'b0;
  int  drive_periods = 0;

  localparam real FilterTau = FilterOhm * FilterF;
  localparam real SampleTau = FilterOhm * (FilterF + SampleF);
  localparam real SampleShare = FilterF / (FilterF + SampleF);
  localparam real TransferShare = SampleF / (SampleF + VctrlF);

  // The testbench may load its parameters and start the nodes at time zero too, and
  // that order is free, so this block only starts the nodes from the current values.
  initial begin
    ck = 1'b0;
    start_at(vstart_v);
  end

  // set one parameter by name, and return 0 for an unknown name
  function bit set_parameter(input string name, input real value);
    if (name == "f0_hz") f0_hz = value;
    else if (name == "detector_zero_hz") detector_zero_hz = value;
    else if (name == "kd_a") kd_a = value;
    else if (name == "cint_f") cint_f = value;
    else if (name == "vstart_v") vstart_v = value;
    else if (name == "detector_noise_a_rthz") detector_noise_a_rthz = value;
    else if (name == "integrator_noise_v_rthz") integrator_noise_v_rthz = value;
    else if (name == "seed") seed = $rtoi(value);
    else return 1'b0;
    return 1'b1;
  endfunction

  function void clear_vco();
    vco_vctrl_v.delete();
    vco_fck_hz.delete();
  endfunction

  function int vco_points();
    return vco_vctrl_v.size();
  endfunction

  // add a point of the VCO curve, and return 0 if it does not rise in vctrl
  function bit add_vco_point(input real vctrl, input real frequency);
    if (vco_points() > 0 && vctrl <= vco_vctrl_v[vco_points() - 1]) return 1'b0;
    vco_vctrl_v.push_back(vctrl);
    vco_fck_hz.push_back(frequency);
    return 1'b1;
  endfunction

  // interpolate ck frequency in the curve, extending its end segments
  function real vco_hz(input real vctrl);
    int  k;
    real slope;
    real frequency;
    k = 1;
    while (k < vco_vctrl_v.size() - 1 && vctrl > vco_vctrl_v[k]) k++;
    slope = (vco_fck_hz[k] - vco_fck_hz[k - 1]) / (vco_vctrl_v[k] - vco_vctrl_v[k - 1]);
    frequency = vco_fck_hz[k - 1] + slope * (vctrl - vco_vctrl_v[k - 1]);
    return frequency > FloorHz ? frequency : FloorHz;
  endfunction

  // Scale the bridge, the detector gain and the VCO curve by one factor at the start
  // of the next drive period, so that the loop locks at that multiple of its frequency
  // at the same vctrl and with the same gain per drive period. A change within a
  // period would meet the old frequency with the new detector zero and kick out
  // towards its swing.
  real pending_scale = 1.0;

  function void scale_frequency(input real scale);
    pending_scale *= scale;
  endfunction

  function void apply_scale();
    f0_hz *= pending_scale;
    detector_zero_hz *= pending_scale;
    kd_a *= pending_scale;
    for (int point = 0; point < vco_fck_hz.size(); point++) vco_fck_hz[point] *= pending_scale;
    pending_scale = 1.0;
  endfunction

  // Detector current out of Cint, averaged over a drive period, for drive frequency f
  //   i = kd * (f / detector_zero - 1)
  function real detector_target_a(input real drive_hz);
    return kd_a * (drive_hz / detector_zero_hz - 1.0);
  endfunction

  // Put every node at one voltage, with the bridge lag settled at that frequency
  function void start_at(input real level_v);
    out_v = level_v;
    filtered_v = level_v;
    hold_v = level_v;
    vctrl_v = level_v;
    fck_hz = vco_hz(level_v);
    detector_a = detector_target_a(fck_hz / 4.0);
  endfunction

  // $dist_normal returns an integer, so draw in millionths of one sigma
  function real gaussian();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // Noise of one drive period T. A white density rho has a mean over T of
  //   rms = rho * sqrt(1 / (2 T))
  // The detector's share is added to the current into Cint. The integrator's input
  // noise reaches out at a noise gain of one, because the detector is a current
  // source, so it is added to out as the filter sees it and is not integrated.
  function void draw_noise(input real period_s);
    if (noise_on) begin
      detector_noise_a = detector_noise_a_rthz * $sqrt(1.0 / (2.0 * period_s)) * gaussian();
      out_noise_v = integrator_noise_v_rthz * $sqrt(1.0 / (2.0 * period_s)) * gaussian();
    end else begin
      detector_noise_a = 0.0;
      out_noise_v = 0.0;
    end
  endfunction

  // Advance the analog nodes over an interval t of constant ck frequency f, exactly:
  //   d(i)/dt   = (u - i) / tau_bridge,   u = kd (f / detector_zero - 1)
  //   d(out)/dt = -(i + i_noise) / cint
  //   d(y)/dt   = (out + v_noise - y) / tau
  // so that i = u + D e, with D = i(0) - u and e = exp(-t / tau_bridge), and
  //   out = P + B t + E e,   B = -(u + i_noise) / cint,   E = D tau_bridge / cint,   P = out(0) - E
  // and y (filtered, and hold while the sample strobe is closed) is the RC response
  // to the constant, ramp and exponential terms of out. The response to exp(-t / tau_bridge)
  // from rest is
  //   lag = tau_bridge / (tau_bridge - tau) * (exp(-t / tau_bridge) - exp(-t / tau))
  // which tends to (t / tau) exp(-t / tau) as the two time constants meet.
  // The output swing is enforced at the end of the interval only, because out
  // reaches it only far from lock.
  function void advance(input bit sampling, input real t);
    real tau_bridge;
    real tau;
    real target_a;
    real slope;
    real exponential;
    real level;
    real follow;
    real decay;
    real lag;
    tau_bridge = BridgeDelay / f0_hz;
    tau = sampling ? SampleTau : FilterTau;
    follow = $exp(-t / tau);
    decay = $exp(-t / tau_bridge);
    if ($abs(tau_bridge - tau) < 1e-6 * tau) lag = t / tau * follow;
    else lag = tau_bridge / (tau_bridge - tau) * (decay - follow);

    target_a = detector_target_a(fck_hz / 4.0);
    slope = -(target_a + detector_noise_a) / cint_f;
    exponential = (detector_a - target_a) * tau_bridge / cint_f;
    level = out_v - exponential + out_noise_v;

    // filter out ahead of the sampler
    filtered_v = filtered_v * follow + level * (1.0 - follow) + slope * (t - tau * (1.0 - follow))
                 + exponential * lag;
    if (sampling) hold_v = filtered_v;

    // integrate the lagged detector current on Cint
    out_v = out_v + slope * t - exponential * (1.0 - decay);
    detector_a = target_a + (detector_a - target_a) * decay;
    if (out_v < OutLowV) out_v = OutLowV;
    if (out_v > OutHighV) out_v = OutHighV;
  endfunction

  // run the VCO and the divider, eight half periods of ck a drive period
  realtime edge_ns = 0.0;
  realtime half_ns;
  real     half_s;

  // Look the frequency up at both strobes, because vctrl moves at the transfer and
  // the testbench may scale the curve between periods.
  function void look_up_frequency();
    fck_hz = vco_hz(vctrl_v);
    half_s = 0.5 / fck_hz;
    half_ns = half_s * 1e9;
  endfunction

  initial begin
    #0;
    forever begin
      if (!enable) begin
        wait (enable);
        edge_ns = $realtime;
      end
      if (pending_scale != 1.0) apply_scale();

      // close the sample strobe, which shares the filter and sample capacitors
      look_up_frequency();
      draw_noise(4.0 / fck_hz);
      filtered_v = SampleShare * filtered_v + (1.0 - SampleShare) * hold_v;
      hold_v = filtered_v;
      sample = 1'b1;
      ck = 1'b1;
      edge_ns += half_ns;
      #(edge_ns - $realtime);
      sample = 1'b0;
      advance(1'b1, half_s);

      // wait for the transfer strobe
      repeat (3) begin
        ck = ~ck;
        edge_ns += half_ns;
        #(edge_ns - $realtime);
      end
      advance(1'b0, 3.0 * half_s);

      // close the transfer strobe, which shares the sample and vctrl capacitors
      vctrl_v = TransferShare * hold_v + (1.0 - TransferShare) * vctrl_v;
      hold_v = vctrl_v;
      look_up_frequency();
      transfer = 1'b1;
      ck = 1'b1;
      edge_ns += half_ns;
      #(edge_ns - $realtime);
      transfer = 1'b0;
      repeat (3) begin
        ck = ~ck;
        edge_ns += half_ns;
        #(edge_ns - $realtime);
      end
      advance(1'b0, 4.0 * half_s);

      drive_periods++;
    end
  end

endmodule
