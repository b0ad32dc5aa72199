* ============================================================================
*  release.spice      settling of the tone after the loop is released
* ============================================================================
* Included after envelope.spice. The bench sets the variable release_time,
* negative when the release was not seen.

.control
let t_release = $release_time
if record_ok = 0
  echo "release: record ends at $&t_stop s, short of $&record_end s"
else
  if t_release < 0
    echo "release: the loop is never released"
  else
    if settled = 0
      echo "release: amplitude not settled within the record"
    else
      let settle_us = ((settle_cycle + 1)*tone_period - t_release)/1u
      echo "settle_us = $&settle_us"
    end
  end
end
.endc
