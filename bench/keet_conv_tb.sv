// KEET conversion controller testbench
`timescale 1ns / 1ps

module keet_conv_tb;

  localparam realtime RtcHalf = 15258.789;
  localparam realtime HostHalf = 156.85;
  localparam logic [19:0] FullScale = '1;

  logic        clk;
  logic        rtc = 1'b0;
  logic        host = 1'b0;
  logic        rst_n;
  logic        fine = 1'b0;
  logic        start = 1'b0;
  logic [19:0] count;
  logic        done;

  bit          clocks_running = 1'b0;
  real         typical_lock_hz;
  bit          reset_seen = 1'b0;
  logic [1:0]  done_sync = '0;
  logic        done_host;

  int          failures = 0;
  int          reset_unknowns = 0;
  int          worst_error = 0;

  // The model's ck stays low until the clocks run.
  keet_model model (
      .enable(clocks_running),
      .ck    (clk)
  );

  keet_conv dut (
      .clk  (clk),
      .rtc  (rtc),
      .rst_n(rst_n),
      .fine (fine),
      .start(start),
      .count(count),
      .done (done)
  );

  // drive the rtc and host clocks
  initial begin
    wait (clocks_running);
    forever #(RtcHalf) rtc = ~rtc;
  end

  always #(HostHalf) host = ~host;

  // synchronise done on the host clock
  always @(posedge host) done_sync <= {done_sync[0], done};
  assign done_host = done_sync[1];

  // count the VCO and rtc edges
  longint clk_edges = 0;
  longint edges_at_rtc = 0;
  int     rtc_rises = 0;
  realtime rtc_time = 0;

  always @(posedge clk) clk_edges++;

  always @(posedge rtc) begin
    rtc_rises++;
    edges_at_rtc = clk_edges;
    rtc_time = $realtime;
  end

  // measure every gate
  longint gate_edges = 0;
  longint open_edges;
  longint close_edges;
  int     open_rises;
  int     close_rises;
  realtime open_rtc_time;
  int     opened = 0;
  int     closed = 0;

  always @(posedge clk) if (dut.gate === 1'b1) gate_edges++;

  always @(posedge dut.gate) begin
    opened++;
    gate_edges = 0;
    open_edges = edges_at_rtc;
    open_rises = rtc_rises;
    open_rtc_time = rtc_time;
    if (start !== 1'b1) fail("gate opened without start");
    if (done !== 1'b0) fail("gate opened with done high");
  end

  always @(negedge dut.gate) begin
    if (rst_n === 1'b1) begin
      closed++;
      close_edges = edges_at_rtc;
      close_rises = rtc_rises;
    end
  end

  // watch the handshake
  always @(negedge done) begin
    if (rst_n === 1'b1 && start === 1'b1) fail("done fell while start was high");
  end

  always @(count) begin
    if (rst_n === 1'b1 && done === 1'b1) fail("count changed while done was high");
  end

  // watch the outputs for unknown bits
  always @(count or done) begin
    if (reset_seen) reset_unknowns += unknown_bits();
  end

  function automatic int unknown_bits();
    int bits = 0;
    for (int index = 0; index < 20; index++) if ($isunknown(count[index])) bits++;
    if ($isunknown(done)) bits++;
    return bits;
  endfunction

  function automatic void fail(input string message);
    failures++;
    $display("  fail at %.3f us: %s", $realtime / 1000.0, message);
  endfunction

  task automatic check_reset(input string moment);
    int bits = unknown_bits();
    reset_unknowns += bits;
    if (bits != 0) fail($sformatf("%0d unknown output bits %s", bits, moment));
    else if (count !== '0 || done !== 1'b0) fail($sformatf("outputs not cleared %s", moment));
  endtask

  // wait for done on the host side, or for the gate, bounded in rtc periods
  task automatic wait_for(input bit gate, input logic level, input int limit, output bit ok);
    int first = rtc_rises;
    ok = 1'b1;
    do begin
      @(posedge host);
      if (rtc_rises - first > limit) begin
        ok = 1'b0;
        return;
      end
    end while ((gate ? dut.gate : done_host) !== level);
  endtask

  task automatic wait_rtc(input int periods);
    int first = rtc_rises;
    do @(posedge host); while (rtc_rises - first < periods);
  endtask

  // run one conversion with the four-phase handshake
  task automatic convert(input string name, input bit fine_value, input int hold, input int flip_after);
    int      failures_before = failures;
    int      opened_before = opened;
    int      closed_before = closed;
    int      periods = fine_value ? 4096 : 32;
    realtime start_time;
    logic [19:0] result;
    longint  reference;
    longint  expected;
    longint  error;
    bit      ok;

    @(posedge host);
    fine  <= fine_value;
    start <= 1'b1;
    start_time = $realtime;

    // Change fine only once the gate is open, because a change before start is
    // accepted is allowed to select the other gate.
    if (flip_after >= 0) begin
      wait_for(1'b1, 1'b1, 4, ok);
      if (!ok) fail("gate did not open");
      wait_rtc(flip_after);
      fine <= ~fine_value;
    end

    wait_for(1'b0, 1'b1, periods + 8, ok);
    result = count;
    if (!ok) fail("done did not rise");

    // hold start high past done
    while (ok && rtc_rises - close_rises < hold) begin
      @(posedge host);
      if (done_host !== 1'b1) fail("done did not hold");
      if (count !== result) fail("count did not hold");
      if (dut.gate !== 1'b0) fail("gate reopened while start was held");
      if (failures != failures_before) break;
    end

    @(posedge host);
    start <= 1'b0;
    wait_for(1'b0, 1'b0, 2, ok);
    if (!ok) fail("done did not fall after start fell");

    // check the gate and the count
    if (opened - opened_before != 1 || closed - closed_before != 1) begin
      fail($sformatf("gate opened %0d and closed %0d times", opened - opened_before, closed - closed_before));
    end else begin
      reference = close_edges - open_edges;
      expected = gate_edges > FullScale ? FullScale : gate_edges;
      error = reference > FullScale ? longint'(FullScale) - longint'(result) : longint'(result) - reference;
      if (error < 0) error = -error;
      if (error > worst_error) worst_error = int'(error);
      if (close_rises - open_rises != periods) begin
        fail($sformatf("gate spans %0d rtc periods, expected %0d", close_rises - open_rises, periods));
      end
      if (open_rtc_time <= start_time) fail("gate opened on an rtc edge ahead of start");
      if (result !== expected[19:0]) fail($sformatf("count %0d, clk edges inside the gate %0d", result, expected));
      if (error > 1) fail($sformatf("count %0d, VCO edges between the rtc edges %0d", result, reference));
    end

    $display("case %s: clk %.3f kHz, fine %0d, count %0d, VCO edges between the rtc edges %0d, rtc periods %0d, %s",
             name, clk_khz(), fine_value, result, reference, close_rises - open_rises,
             failures == failures_before ? "pass" : "FAIL");
  endtask

  // reset in the middle of a gate, then convert again
  task automatic reset_in_gate(input string name, input bit fine_value);
    int failures_before = failures;
    bit ok;

    @(posedge host);
    fine  <= fine_value;
    start <= 1'b1;
    wait_for(1'b1, 1'b1, 4, ok);
    if (!ok) fail("gate did not open");
    wait_rtc(10);

    @(posedge host);
    rst_n <= 1'b0;
    #1;
    check_reset("in a reset during the gate");
    if (dut.gate !== 1'b0) fail("gate still open in reset");
    start <= 1'b0;
    repeat (20) @(posedge host);
    rst_n <= 1'b1;
    repeat (4) @(posedge clk);
    check_reset("after the reset during the gate");

    $display("case %s: clk %.3f kHz, fine %0d, reset 10 rtc periods into the gate, %s",
             name, clk_khz(), fine_value, failures == failures_before ? "pass" : "FAIL");
    convert({name, "_after"}, fine_value, 1, -1);
  endtask

  function automatic real clk_khz();
    return model.fck_hz / 1e3;
  endfunction

  // Lock the model at another ck frequency. The model scales f0, the detector zero,
  // the detector gain and the VCO curve together at its next drive period, so the
  // loop locks at the same vctrl with the same gain per drive period.
  task automatic lock_at(input real khz);
    model.scale_frequency(khz * 1e3 / (4.0 * model.detector_zero_hz));
    wait_locked(20);
  endtask

  task automatic wait_locked(input int periods);
    real error;
    repeat (4 * periods) @(posedge clk);
    error = model.fck_hz / (4.0 * model.detector_zero_hz) - 1.0;
    if (error > 5e-4 || error < -5e-4)
      fail($sformatf("model at %.3f kHz, %.4f %% off its lock", clk_khz(), 100.0 * error));
  endtask

  initial begin
    int failures_before;

    // reset with the clocks stopped
    #10 rst_n = 1'b0;
    #1 check_reset("at reset with the clocks stopped");
    reset_seen = 1'b1;
    #100 check_reset("in reset with the clocks stopped");
    $display("case reset_stopped: clocks stopped, reset unknown bits %0d, %s", reset_unknowns,
             failures == 0 ? "pass" : "FAIL");

    // release the reset with the clocks running
    failures_before = failures;
    clocks_running = 1'b1;
    repeat (5) @(posedge clk);
    @(posedge host);
    rst_n <= 1'b1;
    repeat (4) @(posedge clk);
    check_reset("after the reset");
    $display("case reset_release: reset unknown bits %0d, %s", reset_unknowns,
             failures == failures_before ? "pass" : "FAIL");

    // let the model lock from vstart at its typical parameters
    failures_before = failures;
    typical_lock_hz = 4.0 * model.detector_zero_hz;
    wait_locked(50);
    $display("case model_lock: clk %.3f kHz, detector zero x 4 %.3f kHz, %s", clk_khz(),
             typical_lock_hz / 1e3, failures == failures_before ? "pass" : "FAIL");

    // convert with the fast gate at three VCO frequencies
    convert("fast_typical", 1'b0, 1, -1);
    lock_at(536.021);
    convert("fast_536k", 1'b0, 1, -1);
    lock_at(2701.33);
    convert("fast_2700k", 1'b0, 1, -1);

    // convert with the fine gate
    lock_at(typical_lock_hz / 1e3);
    convert("fine_typical", 1'b1, 1, -1);

    // hold start across and past a conversion
    lock_at(536.021);
    convert("start_held", 1'b0, 100, -1);

    // raise start again as soon as done falls
    lock_at(2701.33);
    convert("back_to_back_1", 1'b0, 0, -1);
    convert("back_to_back_2", 1'b1, 0, -1);
    convert("back_to_back_3", 1'b0, 0, -1);

    // change fine during the gate
    lock_at(typical_lock_hz / 1e3);
    convert("fine_rises_in_fast_gate", 1'b0, 1, 5);
    lock_at(2701.33);
    convert("fine_falls_in_fine_gate", 1'b1, 1, 100);

    // reset during a gate
    lock_at(typical_lock_hz / 1e3);
    reset_in_gate("reset_in_fast_gate", 1'b0);
    lock_at(1712.9);
    reset_in_gate("reset_in_fine_gate", 1'b1);

    // saturate the count
    lock_at(9137.5);
    convert("saturated", 1'b1, 1, -1);

    $display("worst_count_error_lsb = %0d", worst_error);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
