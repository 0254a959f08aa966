# Wake settling past 200 ns

## Failure

The settle row reached 202 ns at ss_cold, cnt = 15, and the 5 uA row 229 ns at ss_hot,
cnt = 15 (`signoff run signoff/tia.toml` at commit b26370e, schematic).

## Causes

- vbp was fed from a 60 uA diode and loads about 3.5 pF of gates (M6, M7 and the followers'
  sources). It was released only with stage_en and crept to its final value over some 60 ns,
  dragging the common mode and the replica balance with it.
- The replica filter switch (0.5u NMOS, 1u PMOS) was hardly stronger than the 5 kohm filter
  resistor, and the PMOS is off at ss_cold, so the filter node still trailed `o1r` when the switch
  opened at ready. At 5 uA the 10% band is only 0.6 mV, so the opening step alone cost 10 ns.

## Fix

- The vbp diode carries 120 uA.
- `rel` of tia_bias is driven by bias_en, so every bias line settles during the count. The
  stages stay off through their own clamps until stage_en, and the `in` clamp still waits for vbn.
- The filter switch NMOS is 4u, and the sequencer holds `fast` for the first four cycles after
  stage_en only. The filter then settles through its resistor well before ready.

The worst settle is now 193 ns at 50 uA and 185 ns at 5 uA (commit 62b9a57).
