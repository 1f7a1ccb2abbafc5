# settling

namespace eval lamhold::settling {}
