#!/bin/sh
# temporary command bench for model/noise_budget.py, with the lock point that
# bench dj finds and the overlap that bench pfdcp finds at each corner
set -e
case "$SIGNOFF_CORNER" in
  tt) band=7; vctrl=1.0460; overlap=300e-12 ;;
  slow) band=3; vctrl=0.9460; overlap=400e-12 ;;
  fast) band=11; vctrl=0.8344; overlap=235e-12 ;;
  *) echo "noise_try: no lock point known for corner $SIGNOFF_CORNER" >&2; exit 1 ;;
esac
loop="$SIGNOFF_DIR/loop.txt"
cat > "$loop" <<END
kvco_hz_per_v = 125e6
icp_a = 1.5e-3
r_ohm = 4650
c1_f = 46e-12
c2_f = 1.5e-12
delay_s = 6e-9
fref_hz = 125e6
divide = 32
band = $band
vctrl_v = $vctrl
overlap_s = $overlap
END
exec python3 model/noise_budget.py --loop "$loop" --work "$SIGNOFF_DIR/noise" --plot "$SIGNOFF_DIR/phase_noise.png"
