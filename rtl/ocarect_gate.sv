// Conduction gating

module ocarect_gate (
    input  logic ca,
    input  logic cb,
    input  logic pwm,
    input  logic rst_n,
    input  logic win_late,
    input  logic run,
    output logic ga,
    output logic gb,
    output logic saw_rst
);
    logic clear_a, clear_b;

    // Release the sawtooth inside either window
    assign saw_rst = !(ca || cb) || !rst_n;

    // Clear a side once win_late is high and its window or pwm has fallen.
    // Holding the clear off until win_late keeps every pulse at least as long as the external delay.
    assign clear_a = !rst_n || (win_late && !(pwm && ca));
    assign clear_b = !rst_n || (win_late && !(pwm && cb));

    // Set side A at the rise of ca
    always_ff @(posedge ca or posedge clear_a)
        if (clear_a) ga <= 1'b0;
        else         ga <= pwm && run && !gb;

    // Set side B at the rise of cb
    always_ff @(posedge cb or posedge clear_b)
        if (clear_b) gb <= 1'b0;
        else         gb <= pwm && run && !ga;
endmodule
