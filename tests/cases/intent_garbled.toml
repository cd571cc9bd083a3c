kit = "sky130"
[bias
tail_current_ua = 400
