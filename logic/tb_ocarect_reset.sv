// Control logic reset test
`timescale 1ns / 1ps

module tb_ocarect_reset;
    localparam real HALF = 36.873;

    logic ca = 0, cb = 0, pwm = 1, win_late = 0, trim_dn = 0;
    logic rst_n;
    logic ga, gb, saw_rst, light;

    ocarect_ctrl dut (.*);

    logic [3:0] unknown_seen = '0;
    int samples = 0;

    function automatic logic [3:0] unknown_bits();
        logic [3:0] outputs;
        outputs = {ga, gb, saw_rst, light};
        for (int i = 0; i < 4; i++) unknown_bits[i] = $isunknown(outputs[i]);
    endfunction

    // Sample the outputs every nanosecond once reset has been asserted
    task automatic sample_for(input real span);
        repeat (int'(span)) begin
            #(1.0);
            unknown_seen |= unknown_bits();
            samples++;
        end
    endtask

    task automatic window(input bit side_b);
        if (side_b) cb = 1; else ca = 1;
        fork
            #(2.0) win_late = 1;
            sample_for(15.0);
        join
        if (side_b) cb = 0; else ca = 0;
        fork
            #(2.0) win_late = 0;
            sample_for(HALF - 15.0);
        join
    endtask

    initial begin
        int unknown_before;

        // Drive every input with rst_n high and the flops unknown
        rst_n = 1;
        #(5.0);
        unknown_before = $countones(unknown_bits());
        $display("tb_ocarect_reset: %0d output bits unknown before reset", unknown_before);

        $display("tb_ocarect_reset: asserting rst_n for 20 ns");
        rst_n = 0;
        sample_for(20.0);
        rst_n = 1;

        $display("tb_ocarect_reset: released, running four windows without trim_dn");
        repeat (2) begin
            window(0);
            window(1);
        end

        $display("tb_ocarect_reset: %0d samples, ga %b gb %b saw_rst %b light %b", samples, ga, gb, saw_rst, light);
        if (unknown_before == 0) begin
            $display("tb_ocarect_reset: no output was unknown before reset, so the test shows nothing");
            $fatal(1);
        end
        $display("unknown_after_reset = %0d", $countones(unknown_seen));
        $finish;
    end
endmodule
