// Wake-up sequencer of volant-conveyor.
//
// PD asynchronously sets CLAMP, clears READY and holds every flop in reset. After PD falls, a
// two-flop synchroniser absorbs the first (possibly runt) clock edge, then a counter holds CLAMP
// for CLAMP_CYCLES and raises READY READY_CYCLES later. A change of the gain code while awake
// restarts the same sequence, because joining unit gates kick the network's common gate node.
module volant_sequencer #(
    parameter int CLAMP_CYCLES = 50,
    parameter int READY_CYCLES = 72,
    parameter int SETTLE_CYCLES = 4
) (
    input  logic       clk,
    input  logic       pd,
    input  logic [3:0] g,
    output logic       clamp,
    output logic       ready
);

  localparam int LastCount = CLAMP_CYCLES + READY_CYCLES;
  localparam int Width = $clog2(LastCount + 1);

  logic [1:0] wake_sync;
  logic [3:0] gain_meta, gain_sync, gain_last;
  logic [Width-1:0] count;
  logic awake, gain_changed, restart;
  logic [Width-1:0] count_next;

  assign awake = wake_sync[1];

  // G is asynchronous to CLK; the first SETTLE_CYCLES after wake let the chain fill
  assign gain_changed = (gain_sync != gain_last) && (count >= Width'(SETTLE_CYCLES));
  assign restart = !awake || gain_changed;

  always_comb begin
    if (restart) count_next = '0;
    else if (count != Width'(LastCount)) count_next = count + 1'b1;
    else count_next = count;
  end

  // wake synchroniser
  always_ff @(posedge clk or posedge pd) begin
    if (pd) wake_sync <= 2'b00;
    else wake_sync <= {wake_sync[0], 1'b1};
  end

  // gain code synchroniser and history
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      gain_meta <= '0;
      gain_sync <= '0;
      gain_last <= '0;
    end else begin
      gain_meta <= g;
      gain_sync <= gain_meta;
      gain_last <= gain_sync;
    end
  end

  // interval counter
  always_ff @(posedge clk or posedge pd) begin
    if (pd) count <= '0;
    else count <= count_next;
  end

  // registered outputs
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      clamp <= 1'b1;
      ready <= 1'b0;
    end else begin
      clamp <= restart || (count_next < Width'(CLAMP_CYCLES));
      ready <= !restart && (count_next == Width'(LastCount));
    end
  end

endmodule
