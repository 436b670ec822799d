* dnl: differential DNL at the major carries, analog core at DC

.include $ROOT/benches/include/dnl_core.sp
.end
