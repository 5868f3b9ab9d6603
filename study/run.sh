#!/bin/sh
# usage: study/run.sh NAME   (from the worktree root)
name=$1
/usr/bin/time -f "cpu_s = %U sys_s = %S wall_s = %e" -o study/$name.time \
    signoff sim study/$name.toml cpu_wave --corner typical > study/$name.log 2>&1
