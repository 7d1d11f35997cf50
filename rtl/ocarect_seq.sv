// Hold-off and skip history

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
