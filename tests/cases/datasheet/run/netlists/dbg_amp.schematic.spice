* dbg_amp
