// Self-checking bench of the wake-up sequencer: reset, wake timing, sleep mid-sequence, gain change.
`timescale 1ns / 1ps
module volant_sequencer_tb;

  localparam real PERIOD = 20.0;
  localparam int CLAMP_CYCLES = 50;
  localparam int READY_CYCLES = 72;

  logic clk_free = 1'b0;
  logic pd = 1'bx;
  logic [3:0] g = 4'd15;
  logic clk_gated;
  logic clamp, ready;
  int failures = 0;
  int checks = 0;
  bit watch_unknown = 1'b0;

  // the clock is gated by PD ahead of every flop, as in the macro
  assign clk_gated = clk_free & ~pd;
  always #(PERIOD / 2) clk_free = ~clk_free;

  volant_sequencer dut (
      .clk(clk_gated),
      .pd(pd),
      .g(g),
      .clamp(clamp),
      .ready(ready)
  );

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %t: %s (clamp=%b ready=%b)", $time, what, clamp, ready);
    end
  endtask

  // an unknown output after the first reset is a failure, checked every nanosecond
  always #1 begin
    if (watch_unknown && ($isunknown(clamp) || $isunknown(ready))) begin
      failures++;
      $display("FAIL at %t: unknown output clamp=%b ready=%b", $time, clamp, ready);
    end
  end

  // wait up to 4 us for CLAMP (or READY) to take a value
  task automatic wait_for(input bit on_ready, input logic value);
    int timeout = 0;
    while ((on_ready ? ready : clamp) !== value && timeout < 4000) begin
      #1;
      timeout++;
    end
  endtask

  // wake from sleep and time the two edges against the counts
  task automatic wake_and_time(input real phase_ns, input string label);
    realtime t_fall, t_clamp, t_ready;
    #(phase_ns);
    pd = 1'b0;
    t_fall = $realtime;
    wait_for(1'b0, 1'b0);
    t_clamp = $realtime;
    check(clamp === 1'b0, {label, ": CLAMP released"});
    check(ready === 1'b0, {label, ": READY low while the clamp is released"});
    wait_for(1'b1, 1'b1);
    t_ready = $realtime;
    check(ready === 1'b1, {label, ": READY rises"});
    $display("%s: clamp released %.1f ns, ready %.1f ns after PD fell", label, t_clamp - t_fall,
             t_ready - t_fall);
    check(t_clamp - t_fall >= CLAMP_CYCLES * PERIOD, {label, ": clamp held long enough"});
    check(t_clamp - t_fall <= (CLAMP_CYCLES + 3) * PERIOD, {label, ": clamp released in time"});
    check(t_ready - t_clamp >= (READY_CYCLES - 0.5) * PERIOD, {label, ": READY after its count"});
    check(t_ready - t_clamp <= (READY_CYCLES + 0.5) * PERIOD, {label, ": READY not late"});
    check(t_ready - t_fall <= 2600.0, {label, ": READY by 2.6 us"});
  endtask

  initial begin
    // power-up with PD high: outputs defined at once, whatever the flops held
    $timeformat(-9, 1, " ns", 10);
    #0.2 pd = 1'b1;
    #0.5;
    watch_unknown = 1'b1;
    check(clamp === 1'b1 && ready === 1'b0, "PD sets CLAMP and clears READY at power-up");
    #500;
    check(clamp === 1'b1 && ready === 1'b0, "outputs hold in sleep with the clock running");

    wake_and_time(3.0, "wake 1");
    #1000;
    check(clamp === 1'b0 && ready === 1'b1, "stays ready");

    // sleep in the middle of a wake: asynchronous
    pd = 1'b1;
    #0.5;
    check(clamp === 1'b1 && ready === 1'b0, "PD acts asynchronously");
    #200;
    pd = 1'b0;
    #600;
    pd = 1'b1;
    #0.5;
    check(clamp === 1'b1 && ready === 1'b0, "PD during the clamp interval");
    #300;

    wake_and_time(11.3, "wake 2");

    // gain change while awake repeats the clamp interval
    #500;
    g = 4'd0;
    #(6 * PERIOD);
    check(clamp === 1'b1 && ready === 1'b0, "gain change clears READY and clamps");
    begin : regain
      realtime t_change;
      t_change = $realtime;
      wait_for(1'b1, 1'b1);
      check(ready === 1'b1, "READY again after the gain change");
      check($realtime - t_change >= (CLAMP_CYCLES + READY_CYCLES - 8) * PERIOD,
            "gain change waits a whole sequence");
    end
    g = 4'd15;
    #(200 * PERIOD);
    check(clamp === 1'b0 && ready === 1'b1, "settled after the second change");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
