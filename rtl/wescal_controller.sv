// Wescal SAR controller with offset calibration at every reset release.

// The port strong is a keyword from IEEE 1800-2009 on, so this file keeps the 2005 keyword set.
`begin_keywords "1800-2005"

module wescal_controller (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       comp,
  output logic       sample,
  output logic       track,
  output logic       enable,
  output logic       strong,
  output logic [9:0] dacp,
  output logic [5:0] trim,
  output logic [9:0] data,
  output logic       data_valid,
  output logic       cal_done
);

  localparam int SettleClocks = 8;
  localparam int Votes        = 5;

  // Every register acts on the falling edge of clk. Synthesis puts each group behind
  // its *_clock_enable on a sky130_fd_sc_hd__dlclkp clock gate, so an enable must
  // depend on state registers only, never on comp. Next-state logic inside a group
  // avoids a hold multiplexer, which synthesis would turn into a gate of its own.

  // The synchroniser and the frame counter sit behind clock gates too, although they need
  // no enable. Every register then has the same clock insertion, and the tree needs no
  // hold buffers between a free-running branch and the gated ones.

  // RESET SYNCHRONISER
  // It shares the control group's gate, which is open through reset and calibration.
  // Once calibrated, the synchroniser holds 11 whether it is clocked or not.
  logic [1:0] reset_sync;
  logic       reset_n, control_clock_enable;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)                    reset_sync <= '0;
    else if (control_clock_enable) reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // STATE
  logic [3:0] count;      // frame clock in conversion, settle and vote counter in calibration
  logic       searching;  // trim search running
  logic [5:0] trial;      // one-hot trim bit under test
  logic [2:0] ones;       // comparisons that came out high for this trim bit

  logic settling, deciding, finishing, last_decision, majority;

  assign settling      = !cal_done && !searching;
  assign deciding      = searching && count == 4'(Votes - 1);
  assign finishing     = searching && trial == '0;
  assign last_decision = deciding && trial[0];
  assign majority      = 3'(ones + 3'(comp)) >= 3'((Votes + 1) / 2);

  // FRAME COUNTER
  // Its enable is the reset itself, so the counter runs on every clock out of reset.
  logic count_clock_enable;

  assign count_clock_enable = reset_n;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n)                                          count <= '0;
    else if (count_clock_enable) begin
      if (settling && count == 4'(SettleClocks - 1))       count <= '0;
      else if (deciding || finishing)                      count <= '0;
      else                                                 count <= count + 4'd1;
    end

  // CONTROL OUTPUTS
  // In conversion this group is clocked at frame clocks 3, 13, 14 and 15 only, and
  // each next value is written for those clocks.
  assign control_clock_enable = !cal_done || count == 4'd3 || count >= 4'd13;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      sample     <= 1'b1;
      track      <= 1'b0;
      enable     <= 1'b0;
      strong     <= 1'b1;
      data_valid <= 1'b0;
      cal_done   <= 1'b0;
      searching  <= 1'b0;
    end else if (control_clock_enable) begin
      sample     <= !cal_done || count == 4'd15;
      track      <= (cal_done && count == 4'd15) || finishing;
      enable     <= cal_done ? count == 4'd3
                             : (settling && count == 4'(SettleClocks - 1))
                               || (searching && !finishing && !last_decision);
      strong     <= !cal_done && !finishing;
      data_valid <= cal_done && count == 4'd14;
      cal_done   <= cal_done || finishing;
      searching  <= !cal_done && (searching ? !finishing
                                            : count == 4'(SettleClocks - 1));
    end

  // TRIM SEARCH
  // The inputs are shorted, so comp high means the trimmed comparator leans positive.
  // A higher code leans it further, so a majority of ones clears the trial bit.
  logic       trim_clock_enable;
  logic [5:0] trim_clear, trim_set;

  assign trim_clock_enable = searching;
  assign trim_clear        = deciding && majority ? trial : '0;
  assign trim_set          = deciding ? trial >> 1 : '0;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      trim  <= 6'b100000;
      trial <= 6'b100000;
      ones  <= '0;
    end else if (trim_clock_enable) begin
      trim  <= (trim & ~trim_clear) | trim_set;
      trial <= trial >> deciding;
      ones  <= deciding ? '0 : ones + 3'(comp);
    end

  // SAR REGISTER
  // Frame clock 3 loads the MSB trial. Clocks 4 to 13 decide bits 9 to 0, keeping
  // the trial bit when comp is high, and set the next trial bit. Each half has its
  // own enable, because it changes on only six or seven of those eleven clocks.
  logic       sar_upper_clock_enable, sar_lower_clock_enable;
  logic [9:0] decided, next_trial, sar_next;

  assign sar_upper_clock_enable = cal_done && count >= 4'd3 && count <= 4'd8;
  assign sar_lower_clock_enable = cal_done && (count == 4'd3 || (count >= 4'd8 && count <= 4'd13));
  assign decided                = count >= 4'd4 ? 10'd1 << (4'd13 - count) : '0;
  assign next_trial             = decided >> 1;
  assign sar_next               = count == 4'd3 ? 10'b1000000000
                                                : (dacp & ~(comp ? '0 : decided)) | next_trial;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n)                    dacp[9:5] <= 5'b10000;
    else if (sar_upper_clock_enable) dacp[9:5] <= sar_next[9:5];

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n)                    dacp[4:0] <= '0;
    else if (sar_lower_clock_enable) dacp[4:0] <= sar_next[4:0];

  // OUTPUT CODE
  logic data_clock_enable;

  assign data_clock_enable = cal_done && count == 4'd14;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n)               data <= '0;
    else if (data_clock_enable) data <= dacp;

endmodule

`end_keywords
