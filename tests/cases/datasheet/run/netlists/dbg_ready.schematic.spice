* dbg_ready
