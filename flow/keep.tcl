# Registers kept apart in synthesis

# The eye search copies its step, its state and the strobes of its last words and of its apply
# word, and benilo_rx its checkers' source select, into every lane to split a 17-lane fanout; the
# copies load the same value, so synthesis would merge them back into one register without this.
setattr -set keep 1 c:*step_lane_q*
setattr -set keep 1 c:*state_lane_q*
setattr -set keep 1 c:*coarse_lane_q*
setattr -set keep 1 c:*fine_left_lane_q*
setattr -set keep 1 c:*fine_right_lane_q*
setattr -set keep 1 c:*apply_lane_q*
setattr -set keep 1 c:*check_aligned_lane_q*
