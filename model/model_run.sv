// =============================================================================
// model_run.sv  Free-running clock and reset around texalo_model
// =============================================================================

`timescale 1ns/1ps

module model_run;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [2:0] sel;
  logic       raw_bit;
  integer     code, cycles;

  texalo_model model (.clk, .rst_n, .sel, .raw_bit);

  always #50 clk = ~clk;

  initial begin
    if (!$value$plusargs("sel=%d", code))
      $fatal(1, "model_run: +sel=CODE needed");
    if (code < 0 || code > 7)
      $fatal(1, "model_run: select code %0d outside 0 to 7", code);
    if (!$value$plusargs("cycles=%d", cycles) || cycles < 1)
      $fatal(1, "model_run: +cycles=COUNT needed");
    sel = code[2:0];
    #20 rst_n = 1'b1;
    repeat (cycles) @(posedge clk);
    #1 $display("model_run: %0d cycles at code %0d", cycles, code);
    $finish;
  end

endmodule
