Design failures
===============

No design failure has been met yet.
