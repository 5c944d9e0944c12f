# ============================================================================
# henna_sinks.toml   test configuration whose included file is absent
# ============================================================================

include = ["tests/cases/crossings_config/absent.toml"]
