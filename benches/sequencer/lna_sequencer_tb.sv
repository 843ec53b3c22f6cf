`timescale 1ns / 1ps

module lna_sequencer_tb;

    localparam realtime SETTLE = 10ns;
    localparam realtime HALF_PERIOD = 50ns;
    localparam int OUTPUTS = 24;

    logic [1:0] band = 2'b00;
    logic [1:0] gain = 2'b00;
    logic       test = 1'b0;
    logic       step = 1'b0;
    logic       rst_n;

    logic [OUTPUTS-1:0] design_out;
    logic [OUTPUTS-1:0] model_out;
    string      names [OUTPUTS] = '{"det_en_n", "det_en", "buf_hi_en", "buf_lo_en",
                                    "en_5g2_4_n", "en_5g2_2_n", "en_5g2_1_n", "en_5g2_n",
                                    "en_3g5_4_n", "en_3g5_2_n", "en_3g5_1_n", "en_3g5_n",
                                    "en_2g4_4_n", "en_2g4_2_n", "en_2g4_1_n", "en_2g4_n",
                                    "en_1g9_4_n", "en_1g9_2_n", "en_1g9_1_n", "en_1g9_n",
                                    "en_5g2", "en_3g5", "en_2g4", "en_1g9"};
    logic [1:0] gray [4] = '{2'b00, 2'b01, 2'b11, 2'b10};
    string      label;
    int         checks = 0;
    int         failures = 0;

    lna_sequencer dut (
        .band(band), .gain(gain), .test(test), .step(step), .rst_n(rst_n),
        .en_1g9(design_out[23]), .en_2g4(design_out[22]), .en_3g5(design_out[21]), .en_5g2(design_out[20]),
        .en_1g9_n(design_out[19]), .en_1g9_1_n(design_out[18]), .en_1g9_2_n(design_out[17]), .en_1g9_4_n(design_out[16]),
        .en_2g4_n(design_out[15]), .en_2g4_1_n(design_out[14]), .en_2g4_2_n(design_out[13]), .en_2g4_4_n(design_out[12]),
        .en_3g5_n(design_out[11]), .en_3g5_1_n(design_out[10]), .en_3g5_2_n(design_out[9]), .en_3g5_4_n(design_out[8]),
        .en_5g2_n(design_out[7]), .en_5g2_1_n(design_out[6]), .en_5g2_2_n(design_out[5]), .en_5g2_4_n(design_out[4]),
        .buf_lo_en(design_out[3]), .buf_hi_en(design_out[2]),
        .det_en(design_out[1]), .det_en_n(design_out[0])
    );

    lna_sequencer_model model (
        .band(band), .gain(gain), .test(test), .step(step), .rst_n(rst_n),
        .en_1g9(model_out[23]), .en_2g4(model_out[22]), .en_3g5(model_out[21]), .en_5g2(model_out[20]),
        .en_1g9_n(model_out[19]), .en_1g9_1_n(model_out[18]), .en_1g9_2_n(model_out[17]), .en_1g9_4_n(model_out[16]),
        .en_2g4_n(model_out[15]), .en_2g4_1_n(model_out[14]), .en_2g4_2_n(model_out[13]), .en_2g4_4_n(model_out[12]),
        .en_3g5_n(model_out[11]), .en_3g5_1_n(model_out[10]), .en_3g5_2_n(model_out[9]), .en_3g5_4_n(model_out[8]),
        .en_5g2_n(model_out[7]), .en_5g2_1_n(model_out[6]), .en_5g2_2_n(model_out[5]), .en_5g2_4_n(model_out[4]),
        .buf_lo_en(model_out[3]), .buf_hi_en(model_out[2]),
        .det_en(model_out[1]), .det_en_n(model_out[0])
    );

    function automatic int band_bit(input int band_index);
        return 23 - band_index;
    endfunction

    // segment line of a band (0 to 3 from 1.9 GHz) and weight (0, 1, 2 for one, two, four eighths)
    function automatic int segment_bit(input int band_index, input int weight);
        return 4 + 4 * (3 - band_index) + 2 - weight;
    endfunction

    function automatic int first_eighth_bit(input int band_index);
        return 4 + 4 * (3 - band_index) + 3;
    endfunction

    task automatic compare();
        #SETTLE;
        checks++;
        for (int bit_index = 0; bit_index < OUTPUTS; bit_index++) begin
            if (design_out[bit_index] !== model_out[bit_index]) begin
                failures++;
                $display("mismatch: %s is %b, model %b, case '%s', at %0t",
                         names[bit_index], design_out[bit_index], model_out[bit_index], label, $realtime);
            end
        end
        // The first eighth's line is judged against its band enable too, so that the model cannot hide
        // an error that both share.
        for (int band_index = 0; band_index < 4; band_index++) begin
            if (design_out[first_eighth_bit(band_index)] !== !design_out[band_bit(band_index)]) begin
                failures++;
                $display("first eighth fault: %s is %b with %s at %b, case '%s', at %0t",
                         names[first_eighth_bit(band_index)], design_out[first_eighth_bit(band_index)],
                         names[band_bit(band_index)], design_out[band_bit(band_index)], label, $realtime);
            end
        end
    endtask

    // A single GAIN step may move one line in each band's segments, all of one weight, and nothing
    // else. The first eighth's lines never move. It is judged on the design's outputs alone.
    task automatic check_single_step(input logic [OUTPUTS-1:0] previous);
        logic [OUTPUTS-1:0] changed;
        int moved_weight;
        int band_moves;
        changed = previous ^ design_out;
        moved_weight = -1;
        if (changed[23:20] != 0 || changed[3:0] != 0) begin
            failures++;
            $display("step fault: a band or buffer enable moved on a gain step, case '%s', at %0t",
                     label, $realtime);
        end
        for (int band_index = 0; band_index < 4; band_index++) begin
            if (changed[first_eighth_bit(band_index)]) begin
                failures++;
                $display("step fault: the first eighth of band %0d moved, case '%s', at %0t",
                         band_index, label, $realtime);
            end
            band_moves = 0;
            for (int weight = 0; weight < 3; weight++) begin
                if (changed[segment_bit(band_index, weight)]) begin
                    band_moves++;
                    if (moved_weight >= 0 && moved_weight != weight) begin
                        failures++;
                        $display("step fault: segments of two weights moved, case '%s', at %0t",
                                 label, $realtime);
                    end
                    moved_weight = weight;
                end
            end
            if (band_moves > 1) begin
                failures++;
                $display("step fault: %0d segment lines of band %0d moved, case '%s', at %0t",
                         band_moves, band_index, label, $realtime);
            end
        end
    endtask

    task automatic set_band(input logic [1:0] value);
        band = value;
        compare();
    endtask

    task automatic set_gain(input logic [1:0] value);
        gain = value;
        compare();
    endtask

    task automatic step_gain(input logic [1:0] value);
        logic [OUTPUTS-1:0] previous;
        previous = design_out;
        set_gain(value);
        check_single_step(previous);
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

        label = "every band and gain code, normal mode";
        for (int band_code = 0; band_code < 4; band_code++) begin
            set_band(band_code);
            for (int gain_code = 0; gain_code < 4; gain_code++) set_gain(gain_code);
        end
        set_gain(2'b00);

        label = "every band code at each gain code, normal mode";
        for (int gain_code = 0; gain_code < 4; gain_code++) begin
            set_gain(gain_code);
            for (int band_code = 0; band_code < 4; band_code++) set_band(band_code);
            set_band(2'b01);
            set_band(2'b11);
        end
        set_gain(2'b00);

        label = "single gain steps down and up in every band";
        for (int band_code = 0; band_code < 4; band_code++) begin
            set_band(band_code);
            for (int index = 1; index < 4; index++) step_gain(gray[index]);
            for (int index = 2; index >= 0; index--) step_gain(gray[index]);
        end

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

        label = "gain change in test mode";
        for (int count = 0; count < 4; count++) begin
            for (int gain_code = 0; gain_code < 4; gain_code++) set_gain(gain_code);
            pulse_step();
        end
        set_gain(2'b10);
        pulse_step();
        set_gain(2'b00);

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

        label = "gain change with reset asserted, test mode";
        set_reset(1'b0);
        for (int gain_code = 0; gain_code < 4; gain_code++) set_gain(gain_code);
        set_reset(1'b1);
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

        label = "test toggled at the lowest gain";
        set_band(2'b11);
        set_gain(2'b10);
        set_test(1'b0);
        set_test(1'b1);
        pulse_step();
        set_test(1'b0);
        set_gain(2'b11);
        set_test(1'b1);
        set_gain(2'b00);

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

        label = "gain change with reset asserted, normal mode";
        set_test(1'b0);
        set_band(2'b10);
        set_reset(1'b0);
        for (int index = 1; index < 4; index++) step_gain(gray[index]);
        for (int index = 2; index >= 0; index--) step_gain(gray[index]);
        set_band(2'b01);
        set_gain(2'b11);
        set_reset(1'b1);
        set_gain(2'b00);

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
