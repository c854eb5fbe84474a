`timescale 1ns / 1ps

module atril_treg_reset_tb;

  logic       sclk = 1'b0;
  logic       sdi = 1'b0;
  logic       sle = 1'b0;
  logic       rst_n = 1'b1;
  logic       sdo;
  logic       ff_off;
  logic       pass_off;
  logic       atb_en;
  logic [1:0] atb_sel;
  logic [2:0] ff_trim;

  atril_treg dut (
      .sclk(sclk),
      .sdi(sdi),
      .sle(sle),
      .rst_n(rst_n),
      .sdo(sdo),
      .ff_off(ff_off),
      .pass_off(pass_off),
      .atb_en(atb_en),
      .atb_sel(atb_sel),
      .ff_trim(ff_trim)
  );

  // UNKNOWN OUTPUT BITS
  logic [8:0] outputs;
  logic [8:0] unknown = '0;   // bits found X or Z at one check or more

  assign outputs = {sdo, ff_off, pass_off, atb_en, atb_sel, ff_trim};

  function automatic string output_name(input int index);
    case (index)
      0: return "ff_trim[0]";
      1: return "ff_trim[1]";
      2: return "ff_trim[2]";
      3: return "atb_sel[0]";
      4: return "atb_sel[1]";
      5: return "atb_en";
      6: return "pass_off";
      7: return "ff_off";
      default: return "sdo";
    endcase
  endfunction

  task automatic check(input string step);
    for (int i = 0; i < 9; i++)
      if ($isunknown(outputs[i])) begin
        unknown[i] = 1'b1;
        $display("UNKNOWN %t, %s: %s is %b", $realtime, step, output_name(i), outputs[i]);
      end
  endtask

  int seed = 5;

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // power-up state
    #100ns;
    if (!$isunknown(outputs)) $display("note: outputs already known before reset (%b)", outputs);

    // reset with no clock
    rst_n = 1'b0;
    #100ns check("reset asserted");
    rst_n = 1'b1;
    #100ns check("reset released");

    // random clocks with sle low
    for (int i = 0; i < 12; i++) begin
      sdi = 1'($random(seed));
      #50ns sclk = 1'b1;
      #10ns check($sformatf("clock %0d", i + 1));
      #40ns sclk = 1'b0;
    end

    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
