#!/bin/sh
# =============================================================================
# char_ngspice_fails.sh  Stand-in ngspice that rejects every deck
# =============================================================================

echo "Circuit: * stand-in"
echo "Error: the stand-in ngspice rejects $2"
exit 1
