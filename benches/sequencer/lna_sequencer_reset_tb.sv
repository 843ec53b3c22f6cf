`timescale 1ns / 1ps

module lna_sequencer_reset_tb;

    localparam realtime SETTLE = 10ns;
    localparam int OUTPUTS = 24;

    logic [1:0] band = 2'bxx;
    logic [1:0] gain = 2'bxx;
    logic       test = 1'bx;
    logic       step = 1'bx;
    logic       rst_n = 1'bx;

    logic [OUTPUTS-1:0] outputs;
    string      names [OUTPUTS] = '{"det_en_n", "det_en", "buf_hi_en", "buf_lo_en",
                                    "en_5g2_4_n", "en_5g2_2_n", "en_5g2_1_n", "en_5g2_n",
                                    "en_3g5_4_n", "en_3g5_2_n", "en_3g5_1_n", "en_3g5_n",
                                    "en_2g4_4_n", "en_2g4_2_n", "en_2g4_1_n", "en_2g4_n",
                                    "en_1g9_4_n", "en_1g9_2_n", "en_1g9_1_n", "en_1g9_n",
                                    "en_5g2", "en_3g5", "en_2g4", "en_1g9"};
    string      label;
    int         unknown_outputs = 0;

    lna_sequencer dut (
        .band(band), .gain(gain), .test(test), .step(step), .rst_n(rst_n),
        .en_1g9(outputs[23]), .en_2g4(outputs[22]), .en_3g5(outputs[21]), .en_5g2(outputs[20]),
        .en_1g9_n(outputs[19]), .en_1g9_1_n(outputs[18]), .en_1g9_2_n(outputs[17]), .en_1g9_4_n(outputs[16]),
        .en_2g4_n(outputs[15]), .en_2g4_1_n(outputs[14]), .en_2g4_2_n(outputs[13]), .en_2g4_4_n(outputs[12]),
        .en_3g5_n(outputs[11]), .en_3g5_1_n(outputs[10]), .en_3g5_2_n(outputs[9]), .en_3g5_4_n(outputs[8]),
        .en_5g2_n(outputs[7]), .en_5g2_1_n(outputs[6]), .en_5g2_2_n(outputs[5]), .en_5g2_4_n(outputs[4]),
        .buf_lo_en(outputs[3]), .buf_hi_en(outputs[2]),
        .det_en(outputs[1]), .det_en_n(outputs[0])
    );

    task automatic count_unknown();
        #SETTLE;
        for (int bit_index = 0; bit_index < OUTPUTS; bit_index++) begin
            if ($isunknown(outputs[bit_index])) begin
                unknown_outputs++;
                $display("unknown: %s is %b, case '%s', at %0t",
                         names[bit_index], outputs[bit_index], label, $realtime);
            end
        end
    endtask

    task automatic pulse_step();
        step = 1'b1;
        #50ns;
        step = 1'b0;
        #50ns;
    endtask

    // RST_N leaves x after time zero so that the reset edge reaches every process
    initial begin
        $timeformat(-9, 1, " ns", 0);
        #1ns;
        rst_n = 1'b0;
        #100ns;
        test = 1'b1;
        band = 2'b10;
        gain = 2'b11;
        step = 1'b0;
        label = "inputs known, reset asserted";
        count_unknown();

        gain = 2'b10;
        label = "gain moved, reset asserted";
        count_unknown();

        rst_n = 1'b1;
        label = "after reset";
        count_unknown();

        for (int count = 1; count <= 3; count++) begin
            pulse_step();
            label = $sformatf("step %0d after reset", count);
            count_unknown();
        end

        test = 1'b0;
        label = "normal mode after the steps";
        count_unknown();

        for (int code = 0; code < 4; code++) begin
            gain = code;
            label = $sformatf("normal mode, gain code %b", gain);
            count_unknown();
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
