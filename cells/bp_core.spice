.subckt bp_core vdda vss nbias ncas pbias kbias en_hv kick_hv a_p a_n b_p b_n c_p c_n
.ends bp_core
