* dbg_startup
