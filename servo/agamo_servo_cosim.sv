`timescale 1ns / 1ps

// One ngspice run can hold a single Icarus d_cosim instance, so the servo and
// the encoder netlist share this top. Scalar ports keep the bit order plain.
module agamo_servo_cosim #(
    parameter real VLOW = 0.78,
    parameter real VHIGH = 1.32,
    parameter real VZERO = 0.812,
    parameter real VLSB = 0.0074375,
    parameter real EPSILON = 0.6,
    parameter int UPDATES = 10,
    parameter int PHASES = 1,
    parameter int HOLD = 8,
    parameter TARGETS = "servo_targets.txt",
    parameter RESULTS = "servo_codes.txt",
    parameter START = ""
) (
    input  wire clk,
    input  wire pd,
    input  wire t1, t2, t3, t4, t5, t6, t7, t8, t9, t10, t11, t12, t13, t14, t15, t16, t17,
                t18, t19, t20, t21, t22, t23, t24, t25, t26, t27, t28, t29, t30, t31, t32,
                t33, t34, t35, t36, t37, t38, t39, t40, t41, t42, t43, t44, t45, t46, t47,
                t48, t49, t50, t51, t52, t53, t54, t55, t56, t57, t58, t59, t60, t61, t62,
                t63,
    output wire dac0, dac1, dac2, dac3, dac4, dac5, dac6, dac7, dac8, dac9, dac10, dac11,
                dac12, dac13, dac14, dac15, dac16, dac17, dac18, dac19,
    output wire done,
    output wire code0, code1, code2, code3, code4, code5
);

    wire [19:0] dac;
    wire [5:0] code;

    agamo_encoder_cosim encoder (
        .clk(clk), .pd(pd),
        .t1(t1), .t2(t2), .t3(t3), .t4(t4), .t5(t5), .t6(t6), .t7(t7), .t8(t8), .t9(t9),
        .t10(t10), .t11(t11), .t12(t12), .t13(t13), .t14(t14), .t15(t15), .t16(t16),
        .t17(t17), .t18(t18), .t19(t19), .t20(t20), .t21(t21), .t22(t22), .t23(t23),
        .t24(t24), .t25(t25), .t26(t26), .t27(t27), .t28(t28), .t29(t29), .t30(t30),
        .t31(t31), .t32(t32), .t33(t33), .t34(t34), .t35(t35), .t36(t36), .t37(t37),
        .t38(t38), .t39(t39), .t40(t40), .t41(t41), .t42(t42), .t43(t43), .t44(t44),
        .t45(t45), .t46(t46), .t47(t47), .t48(t48), .t49(t49), .t50(t50), .t51(t51),
        .t52(t52), .t53(t53), .t54(t54), .t55(t55), .t56(t56), .t57(t57), .t58(t58),
        .t59(t59), .t60(t60), .t61(t61), .t62(t62), .t63(t63),
        .code0(code0), .code1(code1), .code2(code2), .code3(code3), .code4(code4), .code5(code5)
    );

    assign code = {code5, code4, code3, code2, code1, code0};

    servo #(
        .BITS(6), .DACBITS(20), .VLOW(VLOW), .VHIGH(VHIGH), .VZERO(VZERO), .VLSB(VLSB),
        .EPSILON(EPSILON), .UPDATES(UPDATES), .PHASES(PHASES), .HOLD(HOLD), .TARGETS(TARGETS), .RESULTS(RESULTS),
        .START(START)
    ) servo (.clk(clk), .code(code), .dac(dac), .done(done));

    assign {dac19, dac18, dac17, dac16, dac15, dac14, dac13, dac12, dac11, dac10, dac9, dac8, dac7, dac6, dac5, dac4, dac3, dac2, dac1, dac0} = dac;

endmodule
