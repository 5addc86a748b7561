// KEET loop model testbench
`timescale 1ns / 1ps

module keet_model_tb;

  localparam realtime RtcHalf = 15258.789;
  localparam int SettlePeriods = 49;
  localparam int FirstEdge = 96;
  localparam int LastEdge = 196;
  localparam int Conversions = 20;
  localparam real FineGateS = 4096.0 * 2.0 * RtcHalf * 1e-9;

  // Count settling as tools/loop_dynamics.py does, from a step of 50 percent to
  // 0.1 percent, that is to 0.002 of the starting error.
  localparam real SettleTolerance = 2e-3;

  // Give up well past 49 drive periods and 40 fine gates, so that a stalled
  // handshake ends the run with a fatal error.
  localparam realtime Watchdog = 6.0e9;

  logic        enable = 1'b0;
  logic        ck;
  logic        rtc = 1'b0;
  logic        rst_n = 1'b0;
  logic        fine = 1'b0;
  logic        start = 1'b0;
  logic [19:0] count;
  logic        done;

  keet_model model (
      .enable(enable),
      .ck    (ck)
  );

  keet_conv conv (
      .clk  (ck),
      .rtc  (rtc),
      .rst_n(rst_n),
      .fine (fine),
      .start(start),
      .count(count),
      .done (done)
  );

  always #(RtcHalf) rtc = ~rtc;

  initial begin
    #(Watchdog);
    $fatal(1, "run did not finish within %.1f s", Watchdog * 1e-9);
  end

  // time the rising ck edges
  int      edges = 0;
  realtime first_edge_ns;
  realtime last_edge_ns;

  always @(posedge ck) begin
    if (edges == FirstEdge) first_edge_ns = $realtime;
    if (edges == LastEdge) last_edge_ns = $realtime;
    edges++;
  end

  // read the parameter file
  task automatic load_parameters();
    string path;
    string line;
    string name;
    real   value;
    real   vctrl;
    real   frequency;
    int    file;
    int    fields;
    int    number = 0;
    bit    curve_given = 1'b0;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "no parameter file, give +params=PATH");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "parameter file %s is missing", path);
    $display("reading %s", path);

    while ($fgets(line, file) > 0) begin
      number++;
      name = "";
      fields = $sscanf(line, "%s", name);
      if (fields < 1 || name.len() == 0 || name.substr(0, 0) == "#") continue;

      if (name == "vco") begin
        fields = $sscanf(line, "%s %f %f", name, vctrl, frequency);
        if (fields != 3) $fatal(1, "%s line %0d: vco needs VCTRL_V FCK_HZ", path, number);
        if (!curve_given) model.clear_vco();
        curve_given = 1'b1;
        if (!model.add_vco_point(vctrl, frequency))
          $fatal(1, "%s line %0d: vco points must rise in vctrl", path, number);
      end else begin
        fields = $sscanf(line, "%s %f", name, value);
        if (fields != 2) $fatal(1, "%s line %0d: %s needs a value", path, number, name);
        if (!model.set_parameter(name, value)) $fatal(1, "%s line %0d: unknown name %s", path, number, name);
      end
    end
    $fclose(file);

    if (model.vco_points() < 2) $fatal(1, "the VCO curve needs at least two points");
  endtask

  // run one conversion with the four-phase handshake
  task automatic convert(input bit fine_value, output int result);
    fine  <= fine_value;
    start <= 1'b1;
    wait (done === 1'b1);
    result = count;
    start <= 1'b0;
    wait (done === 1'b0);
  endtask

  // run the conversions and give their mean and rms spread about it
  task automatic convert_series(input string label, input bit fine_value, output real mean, output real spread);
    int  counts[Conversions];
    int  result;
    real sum = 0.0;
    real squares = 0.0;
    for (int index = 0; index < Conversions; index++) begin
      convert(fine_value, result);
      counts[index] = result;
      $display("%s conversion %2d: count %0d", label, index + 1, counts[index]);
      sum += counts[index];
    end
    mean = sum / Conversions;
    for (int index = 0; index < Conversions; index++) squares += (counts[index] - mean) ** 2;
    spread = $sqrt(squares / Conversions);
  endtask

  function automatic void figure(input string name, input real value);
    if (value != value || value > 1e30 || value < -1e30) $fatal(1, "%s cannot be formed", name);
    $display("%s = %.9g", name, value);
  endfunction

  initial begin
    real lock_hz;
    real initial_error;
    real error;
    real slope_hz_v;
    real gain;
    real fck_hz;
    real noise_mean;
    real noise_spread;
    real quiet_mean;
    real quiet_spread;
    real expected_noise;
    int  settle_periods;

    settle_periods = 0;
    load_parameters();
    lock_hz = 4.0 * model.detector_zero_hz;

    // start every node at vstart with the noise off
    model.noise_on = 1'b0;
    model.start_at(model.vstart_v);
    initial_error = model.fck_hz / lock_hz - 1.0;
    #10 enable = 1'b1;

    // settle for 49 drive periods
    $display("settling from vstart %.4f V towards 4 x detector zero %.3f Hz", model.vstart_v, lock_hz);
    for (int period = 0; period <= SettlePeriods; period++) begin
      wait (edges == 4 * period + 1);
      error = model.fck_hz / lock_hz - 1.0;
      if ($abs(error) > SettleTolerance * $abs(initial_error)) settle_periods = period;
      $display("drive period %2d: fck %.3f Hz, error %+.5f %%, vctrl %.6f V, out %.6f V",
               period, model.fck_hz, 100.0 * error, model.vctrl_v, model.out_v);
    end

    // Measure on the rising edges 96 to 196, the last 100 ck periods of the 49
    // drive periods.
    if (!(last_edge_ns > first_edge_ns)) $fatal(1, "model_fck_hz cannot be formed");
    fck_hz = (LastEdge - FirstEdge) / ((last_edge_ns - first_edge_ns) * 1e-9);
    figure("model_fck_hz", fck_hz);
    figure("model_vctrl_v", model.vctrl_v);
    figure("model_lock_error_ppm", 1e6 * (fck_hz / lock_hz - 1.0));
    figure("model_settle_periods", settle_periods);

    // gain per drive period, from the VCO slope at the lock
    slope_hz_v = (model.vco_hz(model.vctrl_v + 1e-3) - model.vco_hz(model.vctrl_v - 1e-3)) / 2e-3;
    gain = 0.8 * model.kd_a * slope_hz_v / (model.cint_f * model.f0_hz * 4.0 * model.f0_hz);
    figure("model_gain_per_period", gain);

    // release the controller's reset
    repeat (4) @(posedge ck);
    rst_n = 1'b1;
    repeat (4) @(posedge ck);

    // convert with the noise on
    model.noise_on = 1'b1;
    convert_series("noise", 1'b1, noise_mean, noise_spread);
    figure("fine_mean_counts", noise_mean);
    $display("fine_spread_lsb is a .noise estimate: detector %.3g A/rtHz, integrator %.3g V/rtHz",
             model.detector_noise_a_rthz, model.integrator_noise_v_rthz);
    figure("fine_spread_lsb", noise_spread);

    // A white detector current density rho_i, nulled by the loop, leaves a mean
    // fractional frequency error of rho_i / kd * sqrt(1 / (2 T_gate)) over a gate.
    expected_noise = lock_hz * FineGateS * model.detector_noise_a_rthz / model.kd_a
                     * $sqrt(1.0 / (2.0 * FineGateS));
    $display("fine_noise_expected_lsb is a .noise estimate, from the detector density alone");
    figure("fine_noise_expected_lsb", expected_noise);

    // convert again with the noise off
    model.noise_on = 1'b0;
    convert_series("quiet", 1'b1, quiet_mean, quiet_spread);
    figure("fine_quantisation_mean_counts", quiet_mean);
    figure("fine_spread_quantisation_lsb", quiet_spread);
    figure("fine_expected_counts", lock_hz * FineGateS);

    // convert with the fast gate and the noise on
    model.noise_on = 1'b1;
    convert_series("fast", 1'b0, noise_mean, noise_spread);
    figure("fast_mean_counts", noise_mean);
    $display("fast_spread_lsb is a .noise estimate");
    figure("fast_spread_lsb", noise_spread);

    $finish;
  end

endmodule
