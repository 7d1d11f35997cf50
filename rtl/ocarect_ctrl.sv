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
