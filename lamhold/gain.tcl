# placeholder, replaced by its author
namespace eval lamhold::gain {}
