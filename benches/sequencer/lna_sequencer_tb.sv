`timescale 1ns / 1ps

module lna_sequencer_tb;

    localparam realtime SETTLE = 10ns;
    localparam realtime HALF_PERIOD = 50ns;

    logic [1:0] band = 2'b00;
    logic       test = 1'b0;
    logic       step = 1'b0;
    logic       rst_n;

    logic [7:0] design_out;
    logic [7:0] model_out;
    string      names [8] = '{"det_en_n", "det_en", "buf_hi_en", "buf_lo_en",
                              "en_5g2", "en_3g5", "en_2g4", "en_1g9"};
    string      label;
    int         checks = 0;
    int         failures = 0;

    lna_sequencer dut (
        .band(band), .test(test), .step(step), .rst_n(rst_n),
        .en_1g9(design_out[7]), .en_2g4(design_out[6]), .en_3g5(design_out[5]), .en_5g2(design_out[4]),
        .buf_lo_en(design_out[3]), .buf_hi_en(design_out[2]),
        .det_en(design_out[1]), .det_en_n(design_out[0])
    );

    lna_sequencer_model model (
        .band(band), .test(test), .step(step), .rst_n(rst_n),
        .en_1g9(model_out[7]), .en_2g4(model_out[6]), .en_3g5(model_out[5]), .en_5g2(model_out[4]),
        .buf_lo_en(model_out[3]), .buf_hi_en(model_out[2]),
        .det_en(model_out[1]), .det_en_n(model_out[0])
    );

    task automatic compare();
        #SETTLE;
        checks++;
        for (int bit_index = 0; bit_index < 8; bit_index++) begin
            if (design_out[bit_index] !== model_out[bit_index]) begin
                failures++;
                $display("mismatch: %s is %b, model %b, case '%s', at %0t",
                         names[bit_index], design_out[bit_index], model_out[bit_index], label, $realtime);
            end
        end
    endtask

    task automatic set_band(input logic [1:0] value);
        band = value;
        compare();
    endtask

    task automatic set_test(input logic value);
        test = value;
        compare();
    endtask

    task automatic set_reset(input logic value);
        rst_n = value;
        compare();
    endtask

    // both edges are compared, so a design that counts on the falling edge is caught
    task automatic pulse_step();
        step = 1'b1;
        compare();
        #(HALF_PERIOD - SETTLE);
        step = 1'b0;
        compare();
        #(HALF_PERIOD - SETTLE);
    endtask

    // RST_N leaves x after time zero so that the reset edge reaches every process
    initial begin
        $timeformat(-9, 1, " ns", 0);
        #1ns;
        label = "power-on reset, normal mode";
        set_reset(1'b0);

        label = "every band code, normal mode";
        set_reset(1'b1);
        for (int code = 0; code < 4; code++) set_band(code);
        for (int code = 3; code >= 0; code--) set_band(code);
        set_band(2'b11);
        set_band(2'b00);
        set_band(2'b10);
        set_band(2'b01);

        label = "test mode entry with reset asserted";
        set_reset(1'b0);
        set_test(1'b1);
        set_reset(1'b1);

        label = "ring of ten steps";
        for (int count = 0; count < 10; count++) pulse_step();

        label = "band change in test mode";
        for (int code = 0; code < 4; code++) set_band(code);
        pulse_step();
        set_band(2'b10);
        set_band(2'b01);

        label = "step with reset asserted";
        set_reset(1'b0);
        pulse_step();
        pulse_step();
        set_reset(1'b1);
        pulse_step();

        label = "reset in the middle of a sequence";
        pulse_step();
        set_reset(1'b0);
        set_reset(1'b1);
        pulse_step();
        pulse_step();

        label = "test toggled between steps";
        set_band(2'b00);
        set_test(1'b0);
        set_test(1'b1);
        pulse_step();
        set_test(1'b0);
        pulse_step();
        set_test(1'b1);
        pulse_step();

        label = "test mode exit";
        set_band(2'b11);
        set_test(1'b0);

        label = "step with test low";
        for (int code = 0; code < 4; code++) begin
            set_band(code);
            pulse_step();
        end
        pulse_step();
        set_test(1'b1);
        pulse_step();

        label = "reset with test low, then test mode entry";
        set_test(1'b0);
        set_reset(1'b0);
        pulse_step();
        set_reset(1'b1);
        set_test(1'b1);
        for (int count = 0; count < 4; count++) pulse_step();

        $display("compared all outputs at %0d points", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
