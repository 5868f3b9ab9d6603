#!/bin/sh
# usage: study/make_variant.sh NAME "SPICE OPTIONS" ["INIT LINE"] ["TRAN LINE"]
name=$1
options=$2
init=$3
tran=${4:-"tran 0.1n 1.1u 0 1n"}

# configuration: the project's own with other simulator settings
if [ -n "$init" ]; then
    sed -e "s|^options = .*|options = \"$options\"\ninit = [\"$init\"]|" signoff/codra.toml > study/$name.toml
else
    sed -e "s|^options = .*|options = \"$options\"|" signoff/codra.toml > study/$name.toml
fi
cat >> study/$name.toml <<END

# CPU STUDY
[[bench]]
name = "cpu_wave"
deck = "study/$name.sp"
END

# deck: the cpu bench with its waveform written out
sed -e "s|^tran .*|$tran|" study/cpu_wave.sp > study/$name.sp
