# feedthrough

namespace eval lamhold::feedthrough {}
