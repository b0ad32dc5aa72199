* ============================================================================
*  harness.spice      supply, input, bias source and receiver load
* ============================================================================
* The bench adds the enable source ven on node en.

.include bench/harness_core.spice

vsq    sq_src 0 pulse(0 {vdd} 0 10n 10n 40n 100n)
rsq    sq_src sq_in 1k
