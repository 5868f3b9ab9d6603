#!/bin/sh
# usage: study/run_load_step.sh NAME   (from the worktree root; study/NAME.toml)
name=$1
/usr/bin/time -f "cpu_s = %U sys_s = %S wall_s = %e" -o study/${name}_load_step.time \
    signoff sim study/$name.toml load_step --corner typical > study/${name}_load_step.log 2>&1
