#!/bin/sh
# Writes doc/crossings.rst from the files that signoff sim left in the folder given.
set -eu
run="$1"

echo ".. Written by make crossings from crossings/crossings_head.rst and its run. Do not edit."
echo
cat crossings/crossings_head.rst

# run size
runs=$(find "$run/run/spec" -mindepth 2 -maxdepth 2 -type d | wc -l)
cat <<TEXT

Results
-------

The tables below are written by \`\`make crossings\`\` from what \`\`signoff sim\`\` left in
its run folder. Do not edit them by hand. The run made $runs ngspice runs with
${CROSSINGS_JOBS:-2} at a time, and took $(tail -n 1 "$run/time.txt").
Every value comes from \`\`signoff sim crossings/crossings.toml\`\`, the row's bench at the
corner in the second column, on the netlist in the last column.

.. csv-table:: Rows at the crossings
   :header-rows: 1

TEXT
if [ -s "$run/run/spec/values.csv" ]; then
  sed 's/^/   /' "$run/run/spec/values.csv"
else
  echo "   row,where,value,unit,netlist"
  echo "   none,signoff sim wrote no values.csv,,,"
fi

cat <<TEXT

The verdicts as \`\`signoff sim\`\` printed them:

::

TEXT
if grep -q '^row ' "$run/sim.log"; then
  grep '^row ' "$run/sim.log" | sed 's/^/   /'
else
  echo "   signoff sim printed no verdict"
fi

cat <<TEXT

Every figure that the benches printed, named by bench and corner:

::

TEXT
grep -v '^row ' "$run/sim.log" | sed 's/^/   /'
