// Conduction control logic

module ocarect_ctrl (
    input  logic ca,
    input  logic cb,
    input  logic pwm,
    input  logic rst_n,
    input  logic win_late,
    input  logic trim_dn,
    output logic ga,
    output logic gb,
    output logic saw_rst,
    output logic light
);
    logic run;

    ocarect_gate gate (
        .ca, .cb, .pwm, .rst_n, .win_late, .run,
        .ga, .gb, .saw_rst
    );

    ocarect_seq seq (
        .ca, .cb, .pwm, .rst_n, .trim_dn,
        .run, .light
    );
endmodule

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

module ocarect_seq (
    input  logic ca,
    input  logic cb,
    input  logic pwm,
    input  logic rst_n,
    input  logic trim_dn,
    output logic run,
    output logic light
);
    logic [7:0] fired_a, fired_b;

    // End the hold-off at the first trim_dn pulse
    always_ff @(posedge trim_dn or negedge rst_n)
        if (!rst_n) run <= 1'b0;
        else        run <= 1'b1;

    // Record which half-cycles conducted
    always_ff @(posedge ca or negedge rst_n)
        if (!rst_n) fired_a <= '0;
        else        fired_a <= {fired_a[6:0], pwm && run};

    always_ff @(posedge cb or negedge rst_n)
        if (!rst_n) fired_b <= '0;
        else        fired_b <= {fired_b[6:0], pwm && run};

    // Flag any skip among the last 16 half-cycles
    assign light = !(&fired_a && &fired_b);
endmodule
