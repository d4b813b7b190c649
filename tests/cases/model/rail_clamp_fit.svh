// Test input for tests/test_model_sv.py, written for the tests: a parameter
// set of the form model/bench.py writes, with round values near a typical
// fit. It is not the model's parameter set; that comes from the model bench.
`define RAIL_CLAMP_TEMP 27.0
`define RAIL_CLAMP_FIT #(.TAU_E(1.0e-7), .E_TH(0.74), .TAU_O(2.4e-9), .O_TH(0.80), .TAU_EN(9e-6), .EN_TH(0.74), .TAU_DET(2.2e-6), .K_TRIP(0.63), .V_DIO(0.48), .S_RES(1.3e6), .TAU_RES(23e-6), .TAU_LK(0.6e-6), .V_LAG(0.75), .N2_LAG(0.42), .V_N2(0.058), .V_RST(0.63), .V_SR(0.061), .TLP_V1(2.16), .TLP_I1(0.155), .TLP_V2(2.83), .TLP_I2(0.340), .TLP_V3(3.60), .TLP_I3(0.622), .TLP_V4(4.19), .TLP_I4(0.907), .TLP_V5(4.78), .TLP_I5(1.331), .TLP_V6(5.17), .TLP_I6(1.779), .G_T(0.17), .V_T0(1.5), .V_T1(6.86), .V_H(5.87), .R_H(0.19), .C_PIN(29e-12), .I_LF(3.0e-9), .I_LT(0.8e-9), .V_LKREF(3.3), .T_LKREF(27.0), .V_LK(5.0), .T_LK(19.0))
