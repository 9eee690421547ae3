'{
  "vp", "vn", "vcom",
  "c_f0", "c_f1", "c_f2", "c_f3", "c_f4", "c_f5", "c_f6", "c_f7",
  "c_f8", "c_f9", "c_f10", "c_f11", "c_f12", "c_f13", "c_f14", "c_f15",
  "c_f16", "c_f17", "c_f18", "c_f19", "c_f20", "c_f21", "c_f22", "c_f23",
  "c_f24", "c_f25", "c_f26", "c_f27", "c_f28", "c_f29", "c_f30", "c_f31",
  "c_ofs0", "c_ofs1", "c_ofs2", "c_ofs3", "c_ofs4", "c_ofs5", "c_ofs6", "c_ofs7",
  "c_ofs8", "c_ofs9", "c_ofs10", "c_ofs11", "c_ofs12", "c_ofs13", "c_ofs14", "c_ofs15",
  "c_ofs16", "c_ofs17", "c_ofs18", "c_ofs19", "c_ofs20", "c_ofs21", "c_ofs22", "c_ofs23",
  "c_ofs24", "c_ofs25", "c_ofs26", "c_ofs27", "c_ofs28", "c_ofs29", "c_ofs30", "c_ofs31",
  "c_array_total", "c_pad_mass", "a0", "gbw", "c_ota_in",
  "c_c", "c_px", "c_h", "c_adc", "r_clamp", "adc_capture_gain",
  "t_reset_open", "t_settle", "t_swap", "t_hold_open",
  "t_return", "t_reset_close", "t_drain",
  "t_top_release", "t_top_pull", "t_top_pull_end", "t_top_return", "t_top_restore",
  "t_bot_release", "t_bot_pull", "t_bot_pull_end", "t_bot_return", "t_bot_restore",
  "tau_top_pull", "tau_top_return", "tau_bot_pull", "tau_bot_return"
}
