# Design notes

Each design failure met while building the macro is recorded here with its cause and fix.

No failure has been recorded yet. The 28T mirror full adder passed its truth table at typical on its first run.
