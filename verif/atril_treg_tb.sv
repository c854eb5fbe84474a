`timescale 1ns / 1ps

module atril_treg_tb;

  localparam time HALF_PERIOD = 50ns;   // sclk at 10 MHz
  localparam logic [3:0] KEY = 4'b1010;
  localparam logic [2:0] TRIM_RESET = 3'b100;

  // DEVICE UNDER TEST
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

  // MODEL
  bit          received[$];    // sdi bits since the last sle or reset, first bit first
  logic [1:0]  model_mode;
  logic [1:0]  model_sel;      // as driven on atb_sel
  logic [2:0]  model_trim;
  logic [10:0] readback;       // state when the frame began
  logic        model_sdo;
  bit          sdo_defined;    // sdo is specified only for the first eleven bits of a frame

  task automatic model_reset();
    received.delete();
    model_mode = 2'b00;
    model_sel = 2'b00;
    model_trim = TRIM_RESET;
    model_sdo = 1'b0;
    sdo_defined = 1'b1;
  endtask

  task automatic model_clock(input bit value);
    if (received.size() == 0) readback = {KEY, model_mode, model_sel, model_trim};
    received.push_back(value);
    sdo_defined = received.size() <= 11;
    if (sdo_defined) model_sdo = readback[11-received.size()];
  endtask

  task automatic model_load();
    logic [10:0] frame;
    if (received.size() == 11) begin
      foreach (received[i]) frame[10-i] = received[i];
      if (frame[10:7] == KEY) begin
        model_mode = frame[6:5];
        model_sel = frame[6:5] == 2'b11 ? frame[4:3] : 2'b00;
        model_trim = frame[2:0];
      end
    end
    received.delete();
  endtask

  // CHECKS
  int    failures = 0;
  int    checks = 0;
  string test_case = "start";

  task automatic report(input string name, input string actual, input string expected);
    failures++;
    $display("FAIL %t, %s: %s is %s, expected %s", $realtime, test_case, name, actual, expected);
  endtask

  task automatic check_bit(input string name, input logic actual, input logic expected,
                           input bit defined);
    if ($isunknown(actual)) report(name, $sformatf("%b", actual), "a known level");
    else if (defined && actual !== expected)
      report(name, $sformatf("%b", actual), $sformatf("%b", expected));
  endtask

  task automatic check();
    checks++;
    check_bit("ff_off", ff_off, model_mode == 2'b01, 1'b1);
    check_bit("pass_off", pass_off, model_mode == 2'b10, 1'b1);
    check_bit("atb_en", atb_en, model_mode == 2'b11, 1'b1);
    check_bit("atb_sel[1]", atb_sel[1], model_sel[1], 1'b1);
    check_bit("atb_sel[0]", atb_sel[0], model_sel[0], 1'b1);
    check_bit("ff_trim[2]", ff_trim[2], model_trim[2], 1'b1);
    check_bit("ff_trim[1]", ff_trim[1], model_trim[1], 1'b1);
    check_bit("ff_trim[0]", ff_trim[0], model_trim[0], 1'b1);
    check_bit("sdo", sdo, model_sdo, sdo_defined);
  endtask

  // TESTER
  // sdi moves with the falling edge of sclk, and sclk rests low between bits and around sle
  task automatic clock_bit(input bit value);
    sdi = value;
    #(HALF_PERIOD) sclk = 1'b1;
    model_clock(value);
    #10ns check();
    #(HALF_PERIOD - 10ns) sclk = 1'b0;
  endtask

  task automatic send_bits(input logic [63:0] bits, input int count);
    for (int i = count - 1; i >= 0; i--) clock_bit(bits[i]);
  endtask

  task automatic load();
    #25ns sle = 1'b1;
    model_load();
    #10ns check();
    #(2 * HALF_PERIOD) sle = 1'b0;
    #25ns check();
  endtask

  task automatic write(input logic [1:0] mode, input logic [1:0] node, input logic [2:0] trim);
    send_bits({KEY, mode, node, trim}, 11);
    load();
  endtask

  task automatic reset();
    #20ns rst_n = 1'b0;
    model_reset();
    #10ns check();
    #(2 * HALF_PERIOD) rst_n = 1'b1;
    #10ns check();
    #20ns;
  endtask

  // states 0 to 2 are the modes without a probe, 3 to 6 the four probed nodes
  function automatic logic [1:0] state_mode(input int index);
    return index < 3 ? index[1:0] : 2'b11;
  endfunction

  function automatic logic [1:0] state_node(input int index);
    return index < 3 ? 2'b00 : 2'(index - 3);
  endfunction

  // TESTS
  int seed = 1;

  initial begin
    $timeformat(-9, 0, " ns", 0);

    test_case = "reset state";
    reset();

    // modes and nodes, every pair of states
    test_case = "state pairs";
    for (int from = 0; from < 7; from++)
      for (int to = 0; to < 7; to++) begin
        write(state_mode(from), state_node(from), 3'(from));
        write(state_mode(to), state_node(to), 3'(7 - to));
      end

    test_case = "node bits outside probe mode";
    for (int mode = 0; mode < 3; mode++)
      for (int node = 0; node < 4; node++) begin
        write(2'b11, 2'(3 - node), TRIM_RESET);
        write(2'(mode), 2'(node), TRIM_RESET);
        write(2'b11, 2'(node), TRIM_RESET);
      end

    // every trim code and its complement, in every state
    test_case = "trim codes";
    for (int state = 0; state < 7; state++)
      for (int trim = 0; trim < 8; trim++) begin
        write(state_mode(state), state_node(state), 3'(trim));
        write(state_mode(state), state_node(state), 3'(~trim));
      end

    // every state read back by the next frame, taken or rejected
    test_case = "read-back";
    for (int state = 0; state < 7; state++) begin
      write(state_mode(state), state_node(state), 3'(state));
      write(state_mode(state), state_node(state), 3'(~state));
      send_bits(16'hffff, 11);
      load();
    end

    test_case = "frames of the old length";
    write(2'b11, 2'b10, 3'b010);
    for (int state = 0; state < 7; state++) begin
      send_bits({KEY, state_mode(state), state_node(state)}, 8);
      load();
    end
    send_bits({KEY, 2'b01, 2'b00, KEY, 2'b10, 2'b00}, 16);
    load();

    test_case = "cut frames";
    write(2'b11, 2'b10, 3'b101);
    for (int count = 1; count < 11; count++) begin
      send_bits({KEY, 2'b01, 2'b00, 3'b010, 5'b0} >> (16 - count), count);
      load();
    end
    send_bits({KEY, 2'b10, 2'b00, 2'b00}, 10);
    load();
    write(2'b01, 2'b00, TRIM_RESET);

    test_case = "long frames";
    write(2'b11, 2'b01, 3'b001);
    send_bits({KEY, 2'b10, 2'b00, 3'b110, 1'b0}, 12);
    load();
    send_bits({1'b1, KEY, 2'b01, 2'b00, 3'b110}, 12);
    load();
    send_bits({KEY, 2'b00, 2'b00, 3'b000, KEY, 2'b00}, 17);
    load();
    send_bits({KEY, 2'b01, 2'b00, 3'b111, KEY, 2'b10, 2'b00, 3'b000}, 22);
    load();
    send_bits({KEY, 2'b01, 2'b00, 3'b111, KEY, 2'b10, 2'b00, 3'b000, KEY, 2'b10, 2'b00, 3'b010}, 33);
    load();
    write(2'b10, 2'b00, 3'b011);

    test_case = "wrong keys";
    for (int key = 0; key < 16; key++)
      if (4'(key) != KEY) begin
        write(2'b11, 2'b11, 3'b011);
        send_bits({4'(key), 2'b01, 2'b00, 3'b100}, 11);
        load();
        send_bits({4'(key), 2'b00, 2'b00, 3'b000}, 11);
        load();
      end

    test_case = "sle without clocks";
    reset();
    load();
    write(2'b01, 2'b00, 3'b001);
    load();
    load();
    write(2'b11, 2'b10, 3'b110);
    load();
    write(2'b10, 2'b00, 3'b010);
    load();
    load();
    load();
    write(2'b00, 2'b00, TRIM_RESET);

    test_case = "reset in mid-frame";
    for (int count = 0; count < 13; count++) begin
      write(2'b11, 2'(count), 3'(count));
      send_bits({KEY, 2'b01, 2'b00, 3'b011, 5'b0} >> (16 - count), count);
      reset();
      load();
      write(2'b01, 2'b00, 3'b010);
      send_bits({KEY, 2'b11, 2'b11, 3'b001, 5'b0} >> (16 - count), count);
      reset();
      write(2'b10, 2'b00, 3'b110);
    end
    write(2'b01, 2'b00, 3'b111);
    send_bits({KEY, 2'b11}, 6);
    reset();
    send_bits({KEY, 2'b11, 2'b01, 3'b101}, 11);
    load();

    test_case = "reset while sle is high";
    write(2'b01, 2'b00, 3'b000);
    send_bits({KEY, 2'b10, 2'b00, 3'b011}, 11);
    #25ns sle = 1'b1;
    model_load();
    #10ns check();
    rst_n = 1'b0;
    model_reset();
    #10ns check();
    #(HALF_PERIOD) sle = 1'b0;
    #10ns check();
    #(HALF_PERIOD) rst_n = 1'b1;
    #10ns check();
    write(2'b11, 2'b01, 3'b110);

    test_case = "back-to-back frames";
    for (int state = 0; state < 7; state++) write(state_mode(state), state_node(state), 3'(state));
    for (int state = 6; state >= 0; state--)
      write(state_mode(state), state_node(state), 3'(7 - state));

    test_case = "frame after a rejected one";
    write(2'b00, 2'b00, 3'b001);
    send_bits({KEY, 2'b01, 2'b00, 2'b11}, 10);
    load();
    write(2'b01, 2'b00, 3'b110);
    send_bits({4'b1011, 2'b11, 2'b10, 3'b001}, 11);
    load();
    write(2'b11, 2'b10, 3'b011);
    send_bits({KEY, 2'b00, 2'b00, 3'b000, 1'b1}, 12);
    load();
    write(2'b10, 2'b00, 3'b100);
    send_bits({4'b0101, 2'b00, 2'b00, 3'b111}, 11);
    load();
    write(2'b00, 2'b00, 3'b000);

    // mixed traffic from a fixed seed
    test_case = "random traffic";
    for (int step = 0; step < 400; step++) begin
      int choice;
      int count;
      logic [15:0] bits;
      choice = $unsigned($random(seed)) % 16;
      bits = 16'($random(seed));
      if (choice < 5) begin
        write(bits[1:0], bits[3:2], bits[6:4]);
      end else if (choice < 9) begin
        count = 7 + $unsigned($random(seed)) % 6;
        for (int i = 0; i < 4; i++) bits[count-1-i] = KEY[3-i];
        send_bits(bits, count);
        load();
      end else if (choice < 14) begin
        count = $unsigned($random(seed)) % 15;
        send_bits(bits, count);
        load();
      end else if (choice < 15) begin
        load();
      end else begin
        count = $unsigned($random(seed)) % 13;
        send_bits(bits, count);
        reset();
      end
    end

    $display("%0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
