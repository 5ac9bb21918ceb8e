#!/bin/bash
echo "HEADER=$SIGNOFF_HEADER"; cat "$SIGNOFF_HEADER"; echo "NETLIST=$SIGNOFF_NETLIST"; cat "$SIGNOFF_NETLIST" | head -50; env | grep SIGNOFF; pwd
echo "probe_value = 1"
