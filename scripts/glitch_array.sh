#!/bin/sh
#SBATCH --job-name=harc-glitch
#SBATCH --cpus-per-task=1
#SBATCH --ntasks=1

# Runs line OFFSET + SLURM_ARRAY_TASK_ID of a shard list from the
# repository root. The offset covers lists longer than the cluster's
# largest array.
list=${1:?usage: sbatch --array=1-N scripts/glitch_array.sh LIST [OFFSET]}
offset=${2:-0}
line=$((offset + ${SLURM_ARRAY_TASK_ID:?not run as a Slurm array task}))
shard=$(sed -n "${line}p" "$list")
if [ -z "$shard" ]; then
    echo "glitch_array: $list has no line $line" >&2
    exit 1
fi
export PDK=ihp-sg13g2
exec tclsh scripts/glitch_shard.tcl "$shard"
