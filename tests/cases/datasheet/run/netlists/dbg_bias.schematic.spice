* dbg_bias
