# Design notes

Each design failure met while building the macro is recorded here with its cause and fix.

No failure has been met yet. The full adders, ripple adders, HFMC and subtree4 passed their first test runs at every corner that those tests cover.
