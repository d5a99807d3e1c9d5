#!/usr/bin/env bash
# progress STAGE CELL DIR N: "[stage] cell (k/N done)" from the outputs already in DIR
stage=$1 cell=$2 dir=$3 total=$4
done_n=$(ls "$dir" 2>/dev/null | grep -c '\.json$')
echo "[$stage] $cell ($done_n/$total done)"
